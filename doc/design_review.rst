Design review
=============

Two design reviews of the plan preceded design work. Findings 1 to 7 come from
the first and findings 8 to 10 from the second. Each finding below held for the
plan. The fix is the one built here, and the last column names the
test or run that covers it. Rows run by ``signoff run signoff/minstim.toml``
are named by their row, and ``make logic`` is the controller's Icarus bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Codes 18 and 28 leave +80 mV. With RET grounded during balancing, a
       sink pulse sees only the capacitor voltage across 2.4 kOhm, delivers
       about 32 uA instead of 400 uA, and balancing ends in BAL_FAIL.
     - high
     - RET is tied to VDD for every sink pulse, balance pulses included, and
       grounded otherwise.
     - ``channel_reversed`` row at tt_3v3_27c; reversed codes and the check
       on RET in every sink pulse in ``make logic``; planted fault
       ``tests/faults/ctrl_sink_pulse_ret_grounded.patch``
   * - 2
     - Stopping at the first reading inside the window leaves up to 64 mV at
       ss, 0 C (threshold 56.2 mV at ELEC, low readout gain, latch offset).
     - high
     - Two finish pulses in the same direction after the first inside reading,
       then a confirming measurement.
     - ``residual_tt`` and ``residual`` rows; finish-pulse traces in
       ``make logic``
   * - 3
     - Wake-up at ss: 13 pC on the source gate line from a class-A amplifier
       and slow bias nodes give about 5.8 us.
     - high
     - Reference amplifiers apart from the servo amplifiers, with a 30 uA
       output stage, a 3.7 pF reservoir on each gate line instead of a
       larger one, and the common drain of an idle driver held at its rail
       so that the servo starts from a defined state.
     - ``wakeup`` row at every corner
   * - 4
     - Both latches were strobed at the end of the connect cycle with no
       strobe line, so the controller could read the reset state as inside.
     - medium
     - A ``cmp_strobe`` line through a level shifter and a four-cycle
       iteration: reset, connect, decide on held outputs, pulse.
     - ``residual_tt`` row (transistor latches under the controller in
       d_cosim); strobe order in ``make logic``
   * - 5
     - A comparator stuck low gives 32 source pulses, 128 nC, and takes the
       capacitor from -80 mV to +176 mV.
     - high
     - BAL_FAIL when both latches read outside, when a pulse would oppose the
       sign of CODE_CATH - CODE_ANOD while they differ by 2 or more, or after
       the difference + 4 pulses. START is refused after BAL_FAIL until reset.
     - stuck-high, stuck-low and both-high cases in ``make logic``
   * - 6
     - RSTN in cycle 19 of a code-31 cathodic phase leaves -236 mV, and the
       next pulse ends in BAL_FAIL with the charge still there.
     - high
     - A measurement and balancing pass after reset, before START is
       accepted.
     - reset-in-phase cases in ``make logic``
   * - 7
     - The mismatch budget gave mean + 3 sigma = 2.7%, so about one fixed seed
       set in five would fail a design that meets the budget.
     - medium
     - Difference sigma budgeted at 0.6%: servo offset 0.28 mV, reference
       mirrors 0.25%, replica 0.17%.
     - ``mismatch`` row at all three corners, 30 samples
   * - 8
     - Codes 31 and 31 with RSTN at the end of the cathodic phase leave
       -248 mV, which needs about 25 source pulses, but the limit of
       |31 - 31| + 4 stops the post-reset pass at -216 mV with BAL_FAIL.
       With codes 18 and 28 the needed source pulse opposes the sign of the
       codes, and the pass gives up before any pulse.
     - high
     - The post-reset pass ignores the codes, keeps the direction of its
       first outside reading (a reading on the other side is BAL_FAIL) and
       allows 40 pulses. It first strobes the comparator with the readout in
       reset, which must read inside, to catch a stuck latch.
     - reset cases at 19.25 cathodic cycles of 31/31 (24 + 2 pulses) and of
       18/28, the 40-pulse limit and the stuck-latch strobe in ``make logic``
   * - 9
     - The full-scale bench used ideal references, so a common error of the
       reference mirrors (both 6% high at ff, 4.6 V) passes every row.
     - high
     - The full-scale bench drives both drivers from the transistor bias
       block, with only the 10 uA bias current from a cascoded bench source.
       The plain mirrors read 3.3% high at tt, so both reference mirrors are
       now self-biased wide-swing cascodes, and a second cascode on the
       sourcing reference keeps each nfet below 3 V.
     - ``fullscale`` row at every corner
   * - 10
     - The IBIAS diode kept conducting in power-down, so the macro took
       10 uA from the bias pin that the power-down figure did not count.
     - high
     - The pin is released by a transmission gate in power-down, and
       ``iq.pd_ua`` sums VDD, VDIG and the IBIAS pin. Wake-up then starts the
       bias from the released state.
     - ``iq_powerdown`` row at ff_4v6_70c; ``wakeup`` row
