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

Review of the first cut
-----------------------

The first cut met every schematic row. Its netlists and benches were then
read device by device and its waveforms were read at the pulse edges, and
cases that its benches did not run were simulated on a copy. Findings 11 to
15 held. The fixes below are the ones built, and the figures come from the
``pulse``, ``compliance_high`` and ``wakeup`` benches of
``signoff/minstim.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Every pulse started with a current peak of 1.1 to 2.1 mA, set by VDD
       over 2 kOhm rather than by the code. Bit gates switched onto the
       gate line collapsed it, and both amplifiers then overshot. A balance
       pulse carried 4.2 to 4.7 nC instead of 4.0 nC.
     - high
     - Every bit gate rests on VG while its array is idle, with
       break-before-make pass and ground switches, so a pulse start moves no
       charge onto the gate line. While idle the servo holds its cascode
       gate near the code-1 level with its second stage diode-connected,
       and an upper cascode isolates the electrode. RET ramps at about
       20 V/us, and the loop is released 0.25 us (sink) and 0.06 us (source)
       after the code.
       On the extracted core the peak excess fell from 1.35 to 2.1 mA to
       53 to 123 uA at code 1, but codes 18 and 31 still overshoot by 0.28
       to 0.75 mA. The balance
       pulse charge is 4.0 nC at tt_3v3_27c and ff_4v6_70c and 4.5 nC at
       ss_2v5_0c.
     - ``peak_excess`` row at every corner (not met at codes 18 and 31)
       and ``balance_charge`` row (not met at ss_2v5_0c), both pending
   * - 12
     - At ff, 4.6 V, the sink cascode's impact-ionisation current reached
       the electrode: +3.1% of full scale at 4.5 V of drop, +4.8% at code 1.
     - high
     - The sink cascode is split over two stacked nfets. The upper one has
       its gate at VDD while running, and its body effect keeps either
       device below about 3 V. The source side stays flat.
     - ``compliance_high`` row at every corner
   * - 13
     - The wakeup bench held ELEC with an ideal source and released pd and
       the code together, so output peaks of 3.9 to 5.1 mA were unseen.
     - medium
     - The bench drives 2 kOhm and 500 nF through the channel top, with RET
       switched by the return switch and every control line through the
       kit cells and level shifters. The settled current is averaged 30 to
       45 us after release, and the peak is printed.
     - ``wakeup`` row at every corner
   * - 14
     - BAL_FAIL could be raised with the electrode inside the window when
       the first inside reading came at the pulse limit. RET outside sink
       pulses was never checked. START held high gave a second pulse. The
       channel benches released RSTN on a clock edge.
     - medium
     - The limit is checked only before a pulse that follows an outside
       reading. RET is checked in every cycle. START is synchronised and
       acts on its rising edge. RSTN and START move to the middle of a low
       clock half.
     - limit, held-START and RET cases in ``make logic``; ``channel`` run
   * - 15
     - The measurement tests passed with ``abs`` removed from the DNL or
       INL maximum and with mirrored interpolation, and no figure script
       was tested.
     - medium
     - Negative-error and mirrored linearity sweeps, quarter-edge and
       quarter-height interpolation, and a run of the channel figure script
       on a synthetic record with known charges.
     - ``make measure-test``
   * - 16
     - The readout was judged only through the stability and channel rows,
       because its own deck did not run under the sign-off settings.
     - medium
     - A readout deck with the control lines through level shifters, a
       2 kOhm source and both comparators as load, measured at the strobe.
     - ``readout_gain``, ``readout_settling`` and ``readout_pm`` rows at
       every corner
   * - 17
     - The schematics of the drawn leaves kept their wire-load estimate on
       the common drain, which signoff refuses in LVS as an ideal element.
     - high
     - The estimate left the schematics of the drawn leaves, and the
       extracted netlists carry the drawn wiring (0.7 pF on the source
       array's common drain, more than twice the estimate).
     - ``lvs`` and ``pex`` of ``signoff/core.toml``

Crossed corners and sign-off time
---------------------------------

Each block's shortest bench was run once at eight crossed corners of the
specification's ranges (``crossed/crossed.toml``), and the clean-clone CI
time was measured against its 30-minute aim. Findings 18 to 20 held; 19 is
only partly fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With the core extracted, ``make test`` took 36 to 40 minutes in CI,
       and on a shared machine each pulse bench ran out of signoff's
       30-minute limit.
     - medium
     - KLU in place of ngspice's default solver; ngspice's default reltol in
       the four long transients, checked against 1e-4 at every corner of the
       channel; idle stretches trimmed from the pulse, wakeup and iq decks;
       the two configurations run side by side; the compliance and
       compliance_high sweeps as 1 s ramps in a transient, where ngspice
       fell back to gmin stepping at every point of the DC sweep.
     - the clean-clone CI time in the README
   * - 19
     - The source side wakes in 5.28 us at ss, 2.5 V, 70 C and in 5.61 us at
       ss, 2.5 V, 0 C with low resistors and capacitors, over the 5 us
       limit: the gate line overshoots while the replica drain is dragged
       back from ground.
     - high
     - A diode on each replica drain holds it within about 1.3 V of its
       rail while its loop is off or slewing; the source then woke in
       4.73 us at that corner. The stability bench then found no operating
       point at ss, 2.5 V, 0 C with low resistors and capacitors. In the run
       of ``make crossed`` on commit b354c4a, whose stability deck sets the
       servos' flags and a gmin floor and whose reference amplifiers have
       the shorter slew devices, it found one there (driver margins 59.3
       degrees or more, readout 88.1 degrees); which change mended it was
       not separated. The deck now holds the flags through 1 kOhm (design
       failures log, Stability operating point with the held flags). The
       source woke in 4.64 us at that corner in the run on the circuits of
       commit d175f2e.
     - ``make crossed`` (``doc/crossed_corners.csv``)
   * - 20
     - The source wakes in 7.31 us at sf, 2.5 V, 0 C and settles at
       615.8 uA: the source servo's input pair, with its gates 125 mV below
       VDD and pfet loads taking 1.34 V, has 30 mV of drain-source voltage
       and runs in triode (79 mV at the locked ss_2v5_0c).
     - high
     - The source servo's input pair is now w = 100 um, l = 20 um and its
       loads w = 160 um, l = 6 um, each at its old area, and the second
       stage keeps the loads' density. The pair has 0.17 V of drain-source
       voltage at sf, 2.5 V, 0 C and 0.25 V at ss_2v5_0c, against 0.13 V of
       saturation voltage, and the source woke in 5.0017 us. The reference
       amplifiers' slew devices were then shortened, so that their bias
       lines come up 0.4 us sooner at wake-up, and the source wakes in
       4.53 us there (``make crossed`` on the circuits of commit d175f2e).
     - ``make crossed`` (``doc/crossed_corners.csv``) and the wake-up runs
       with inner nodes in the design failures log

Review of the drawn core and of the pulse start
-----------------------------------------------

The drawn core was read device by device, its pulse and channel waveforms
were read at every corner, and the changed plan for the pulse start was
reviewed before it was built. Findings 21 to 28 held. The pulse start was
then rebuilt as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Every pulse start overshot: up to 754 uA over the settled current at
       code 31 at ff, a plateau near 1 mA for about 1 us at ss, and 544 to
       691 uA at three crossed corners. The servo left hold saturated at the
       code-1 level.
     - high
     - Each driver settles at its code's full current into a dummy upper
       cascode to the opposite rail while ELEC is not enabled, with the
       loop closed. Two gate drivers that turn on at 30 uA and off at
       2.5 uA, and a hand-over that releases the dummy only once the
       electrode cascode's gate is near its rail, steer the current to ELEC
       and back without moving the split node.
     - ``peak_excess`` and ``balance_charge`` rows at every corner; the
       pulse bench in ``make crossed``
   * - 22
     - The model's agreement figure compared the model with the code-31
       ramp that its knee and sharpness were fitted to, so it could only
       fail if the fit failed. On the code-1 ramp the card was off by about
       2.3%.
     - medium
     - The headroom terms are fitted to the ramps of other codes, with a
       sharpness that follows the set current, and the comparison runs on
       the code-31 ramp that the fit never saw. The code-1 difference is
       printed as a figure of its own.
     - ``model_agreement`` row; ``model.code1_error_pct`` printed
   * - 23
     - A settling delay inside the driver would shorten every pulse: a 10 us
       balance pulse of 400 uA with 1 to 1.5 us of settling carries 3.4 to
       3.6 nC.
     - high
     - No delay in the driver. The controller presents each code and RET
       half a clock cycle before a separate ELEC enable and removes them
       half a cycle after it, so every pulse keeps its full length at ELEC.
     - ``balance_charge`` row; pulse lengths at ELEC in ``make logic``
   * - 24
     - With a separate enable, the wake-up row would time the controller's
       wake cycle, and an enable released with pd would open ELEC on an
       unsettled loop.
     - high
     - ELEC connects at the later of the enable and the driver's settled
       flag, which a settle detector sets once the common drain is within
       about 15 mV of the replica drain (a design figure, not measured) and holds
       until the code goes. The
       wakeup bench releases pd with the code and the enable present.
       The wake-up still peaks at 0.64 to 0.90 mA in run d18b088, because
       the flag is set at the first approach while the reference loops are
       still settling (design failures log, Peak at wake-up).
     - ``wakeup`` row at every corner and at the sf crossing
   * - 25
     - The overshoot budget was a charge and limited no peak. RET's ramp
       through the ELEC pin capacitance adds about 26 uA.
     - high
     - Budget in uA. RET switches with the code, 5 us before the enable, so
       its ramp has ended before ELEC is enabled.
     - ``peak_excess`` row at code 1 at every corner; RET timing in
       ``make logic``
   * - 26
     - A scaled-down copy of the cascode and array cannot hand over at the
       operating point.
     - medium
     - Dropped; the full-current dummy path is built instead.
     - none needed
   * - 27
     - The efficiency budget used a formula other than the model's and put
       the settling cost at 2 points.
     - low
     - The model bench counts 10 us of full-current settling around each
       phase, from VDD into the dummy path.
     - ``efficiency`` stretch row
   * - 28
     - The dummy path was written as a cascode to the driver's own rail,
       through which no current can flow.
     - low
     - The dummy cascode goes to the opposite rail: VDD for the sink, GND
       for the source.
     - ``pulse`` and ``wakeup`` rows
