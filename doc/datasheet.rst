Minstim current-stimulator channel
==================================

Minstim is one bipolar current-stimulator channel for a head-mounted,
inductively powered deep-brain-stimulation implant, built as a hard macro in
SKY130. It drives a stimulation electrode (ELEC) against a return electrode
(RET) with biphasic, cathodic-first pulses of 0 to 620 uA in 20 uA steps, from
an adaptive supply of 2.5 to 4.6 V, and then balances the residual charge on
the electrode actively. There is no trim, so every error quoted below is
untrimmed.

The output stage is a triode servo. Each side has a 5-bit binary-weighted array
of g5v0d10v5 devices at the electrode, every unit in triode at 100 mV
drain-source voltage, with no mirror after a DAC. A reference amplifier holds a
replica unit at 100 mV while it carries the 20 uA reference, and a servo
amplifier drives a regulating cascode so that the common drain of the array
follows the drain of the replica. The headroom of a driver is therefore 100 mV
plus one cascode. Source and sink current must match, because any difference
between the cathodic and anodic charge stays in the tissue.

Each pulse starts from a settled loop. Half a clock cycle before a driver's
ELEC enable, its code is applied and the current flows through a dummy upper
cascode to the opposite rail with the servo loop closed. A settle detector in
the servo sets a held flag once the common drain is within about 15 mV (by
design, not measured) of the
replica drain, and ELEC connects at the later of the enable and that flag. The
current is then steered from the dummy cascode to the ELEC cascode by two gate
drivers that turn on fast and off slowly, and back again at the pulse end,
half a cycle before the code is removed.

A synthesisable SystemVerilog controller (``rtl/minstim_ctrl.sv``) sequences
the pulse, reads the electrode through a readout amplifier and a window
comparator whose thresholds are a nominal ±100 mV about VCM at VRO, about
±50 mV at ELEC at the typical corner, and issues small balance pulses of
opposite polarity until the electrode capacitor is inside the window. In
simulation it runs inside ngspice through d_cosim with Verilator. Through the
stock OpenROAD flow on sky130hd it places as 469 cells in a core of 8,134 um2
(run d18b088).

Block diagram
-------------

::

    IBIAS ──> bias ──┬─ IREF_SNK, VREF_SNK ─────────────┐           ┌──────────── VDD
                     ├─ IREF_SRC, VREF_SRC ───────────┐ │           │ return_switch
                     └─ VCM, VTH_HI, VTH_LO, IB lines │ │           └──┬──── VDD/GND ──> RET
                                                      v v              │
    CLK  ─┐      ┌─ src_code+en ─ ls_up x6 ─> source_driver ───┐       │  2 kOhm + 500 nF
    RSTN ─┤ ctrl ├─ snk_code+en ─ ls_up x6 ─> sink_driver ─────┴─ ELEC ┴── (bench load)
    START─┤ (SV, ├─ ret_vdd, ret_gnd ── ls_up ─> return_switch          │
    CODES─┤ d_   ├─ rdo_conn, rdo_rst ─ ls_up ─> readout <──────────────┘
          │cosim)├─ pd ─────────────── ls_up ─> every analog block    │ VRO
          │      ├─ cmp_strobe ─────── ls_up ─> window comparator      │
          │      <─ cmp_hi, cmp_lo ── ls_down <─ 2 x latch_comp <──────┘
          └──────┘
    core (drawn) = source_driver + sink_driver, without the reference amplifiers
    driver = triode array with replica and two cascodes + servo amplifier + reference amplifier

Every 1.8 V control line enters the macro through a kit standard cell at VDIG
and then a level shifter to VDD. The comparator outputs return through a
VDD-to-VDIG shifter and a kit inverter.

Every analog leaf is drawn. The core contains the two arrays, each with its
lower, ELEC and dummy cascodes, and the two servo amplifiers with their settle
detectors and gate drivers. The other nine leaves (bias, both reference
amplifiers, the return switch, the readout with its amplifier, the window
comparator and both level shifters) are signed off one by one, each against a
row of its own. Every leaf passes DRC in KLayout and Magic and LVS in netgen.
The channel's rows are simulated with the core from its Magic extraction
(capacitance only) and the other leaves from their schematics. With every leaf
extracted, the mismatch and readout settling rows failed (design failures log,
Channel with every leaf extracted), an open item in ``signoff/pending``.

.. image:: leaves_layout.png
   :alt: layout of the thirteen drawn leaves

.. list-table:: Drawn leaves
   :header-rows: 1

   * - Leaf
     - Area
   * - sink_array
     - 28,428 um2
   * - source_array
     - 32,589 um2
   * - servo_amp_sink
     - 39,210 um2
   * - servo_amp_source
     - 32,952 um2
   * - bias
     - 48,505 um2
   * - ref_amp_sink
     - 9,005 um2
   * - ref_amp_source
     - 9,580 um2
   * - return_switch
     - 5,325 um2
   * - readout (rdo_ota included)
     - 28,289 um2
   * - rdo_ota
     - 4,944 um2
   * - latch_comp
     - 10,685 um2
   * - ls_up
     - 815 um2
   * - ls_down
     - 54 um2

Pins
----

The channel, controller included, has the following ports.

.. list-table:: Channel ports
   :header-rows: 1
   :widths: 24 12 10 54

   * - Port
     - Domain
     - Direction
     - Function
   * - VDD, GND
     - 2.5 to 4.6 V
     - supply
     - stimulator supply and ground
   * - VDIG
     - 1.8 V
     - supply
     - logic and level-shifter supply
   * - IBIAS
     - VDD
     - input
     - 10 uA bias current into the pin
   * - CLK
     - VDIG
     - input
     - 100 kHz clock
   * - RSTN
     - VDIG
     - input
     - asynchronous reset, active low
   * - START
     - VDIG
     - input
     - a rising edge starts one biphasic pulse and its balancing
   * - CODE_CATH[4:0], CODE_ANOD[4:0]
     - VDIG
     - input
     - cathodic and anodic amplitudes in LSB (20 uA)
   * - ELEC, RET
     - analog
     - inout
     - stimulation and return electrodes
   * - BUSY
     - VDIG
     - output
     - pulse or balancing in progress
   * - BAL_FAIL
     - VDIG
     - output
     - balancing gave up, held until reset

The analog macro is the subcircuit ``minstim`` in ``spice/minstim.spice``. Its
pins, in the order of the subcircuit, connect to the controller as follows.

.. list-table:: Pins of the analog macro
   :header-rows: 1
   :widths: 26 12 10 52

   * - Pin
     - Domain
     - Direction
     - Function
   * - ELEC, RET
     - analog
     - inout
     - stimulation and return electrodes
   * - IBIAS
     - VDD
     - input
     - bias current
   * - PD
     - VDIG
     - input
     - power-down, from ``pd``
   * - SNK0 to SNK4
     - VDIG
     - input
     - sink array bits, from ``snk_code``
   * - SRC0 to SRC4
     - VDIG
     - input
     - source array bits, from ``src_code``
   * - RET_VDD, RET_GND
     - VDIG
     - input
     - tie RET to VDD or to GND, from ``ret_vdd`` and ``ret_gnd``
   * - RDO_RST, RDO_CONN
     - VDIG
     - input
     - readout reset and connection to ELEC
   * - CMP_STROBE
     - VDIG
     - input
     - strobe of both latched comparators
   * - CMP_HI, CMP_LO
     - VDIG
     - output
     - ELEC beyond the upper (CMP_HI) or lower (CMP_LO) window edge at the
       last strobe, about 50 mV from RET
   * - VDIG, VDD, GND
     - supply
     - supply
     - logic supply, stimulator supply, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 2.5 V
     - 3.3 V
     - 4.6 V
   * - Logic supply VDIG
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Bias current into IBIAS
     -
     - 10 uA
     -
   * - CLK frequency
     -
     - 100 kHz
     -
   * - Electrode load
     -
     - 2 kOhm in series with 500 nF
     -

In every testbench IBIAS comes from a cascoded pfet mirror on VDD, so the pin
sees a real compliance, and the logic inputs arrive at VDIG through 1 kOhm with
5 ns edges. The macro is signed off at three corners, each with the PDK
resistor and capacitor corner shown.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
     - VDIG
   * - tt_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - typical
     - 1.8 V
   * - ss_2v5_0c
     - ss
     - 2.5 V
     - 0 C
     - high
     - 1.62 V
   * - ff_4v6_70c
     - ff
     - 4.6 V
     - 70 C
     - low
     - 1.98 V

Electrical characteristics
--------------------------

Each row below is a row of ``signoff/minstim.limits.toml`` or
``signoff/core.limits.toml``, followed by the rows that the project adds in
``signoff/minstim.toml``. The worst figure is taken over the corners that the
row names. Two figures are given where a row has both a lower and an upper
limit.

A figure marked *extracted core* comes from a simulation in which the four
drawn core leaves are simulated from their Magic extraction and every other
block from its schematic, with junction areas and wire-load estimates. The
sign-off table of run 2565a91 lists these rows as met on the schematic and
notes that the blocks outside the core are simulated from their SPICE
netlists. The rows marked *model* come from the model bench, which fits the
Verilog-A model of the output stage to transistor simulations of both drivers
at each corner (see `Output stage model`_).

Run 2565a91 is ``make test`` in the clean-clone CI run of commit 2565a91
(2026-12-21), in which every configuration gave SIGNOFF PASS. The model and
flow rows come from the model and flow benches of the same run.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 14 34 12 16 10 14

   * - Row
     - Parameter
     - Limit
     - Worst
     - Corner
     - Source, run
   * - fullscale
     - full-scale current, code 31, each polarity, 1 V driver drop
     - 589 to 651 uA
     - 619.85 to 621.64 uA
     - ss, ff
     - extracted core, 2565a91
   * - fullscale (core)
     - the same row in ``signoff/core.toml``, on the drawn core alone
     - 589 to 651 uA
     - 619.85 to 621.64 uA
     - ss, ff
     - extracted core, 2565a91
   * - compliance
     - full-scale current change as the driver drop falls from 1 V to 0.4 V
     - at most 2%
     - 0.00074%
     - ss
     - extracted core, 2565a91
   * - mismatch
     - source minus sink full-scale current over their mean, mean and 3 sigma
       of 30 mismatch samples
     - -3 to 3%
     - 2.88%
     - ss
     - extracted core, 2565a91
   * - dnl
     - largest DNL of each polarity, LSB = I(31)/31
     - at most 0.5 LSB
     - 0.0001 LSB
     - ss
     - extracted core, 2565a91
   * - inl
     - largest INL of each polarity, against the line through zero and I(31)
     - at most 1 LSB
     - 0.0005 LSB
     - ss
     - extracted core, 2565a91
   * - imbalance_tt
     - electrode capacitor voltage at the end of the anodic phase, cathodic
       code 28, anodic code 18
     - 70 to 90 mV
     - 80.29 mV
     - tt only
     - extracted core, 2565a91
   * - residual_tt
     - electrode capacitor voltage 1 ms after the anodic phase, codes 28 and
       18, typical corner
     - -60 to 60 mV
     - -32.28 mV
     - tt only
     - extracted core, 2565a91
   * - residual
     - the same at every corner
     - -60 to 60 mV
     - -40.19 mV
     - ss
     - extracted core, 2565a91
   * - wakeup
     - power-down release to full-scale current within 2% of its final value
     - at most 5 us
     - 4.37 us
     - ss
     - extracted core, 2565a91
   * - iq_active
     - quiescent current, active and idle, from VDD, VDIG and the IBIAS pin
     - at most 250 uA
     - 243.0 uA
     - tt only
     - extracted core, 2565a91
   * - iq_powerdown
     - supply current in power-down, IBIAS pin included
     - at most 1 uA
     - 0.030 uA
     - ff only
     - extracted core, 2565a91
   * - driver_stability
     - phase margin of every driver loop at codes 1 and 31
     - at least 45 deg
     - 56.5 deg
     - ff
     - extracted core, 2565a91
   * - readout_stability
     - phase margin of the readout amplifier in its feedback configuration
     - at least 45 deg
     - 88.10 deg
     - ff
     - extracted core, 2565a91
   * - model_agreement
     - full-scale current of the model against the transistors, driver drops
       of 0.3 to 1.2 V, on the code-31 ramp that the fit never saw
     - at most 2%
     - 0.0068% (source)
     - ss
     - model, 2565a91
   * - efficiency
     - stimulation efficiency at full scale and 2.5 V, settling included
       (stretch row)
     - at least 40%
     - 37.55%, not met
     - ss
     - model, 2565a91
   * - logic_bench
     - failed checks of the controller's self-checking bench
     - 0
     - 0
     - no corner
     - Icarus, 2565a91
   * - logic_reset
     - controller outputs unknown after reset
     - 0
     - 0
     - no corner
     - Icarus, 2565a91
   * - flow_route
     - violations after detailed routing of the controller
     - 0
     - 0
     - no corner
     - OpenROAD flow, 2565a91
   * - flow_setup
     - worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 2496.5 ns
     - no corner
     - OpenROAD flow, 2565a91
   * - flow_hold
     - worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.205 ns
     - no corner
     - OpenROAD flow, 2565a91

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 14 34 12 16 10 14

   * - Row
     - Parameter
     - Limit
     - Worst
     - Corner
     - Source, run
   * - compliance_high
     - current change from 1 V driver drop up to VDD - 0.2 V, codes 1 and 31
     - at most 2%
     - 0.099%
     - ff
     - extracted core, 2565a91
   * - channel_reversed
     - electrode capacitor voltage 1 ms after the anodic phase, cathodic code
       18, anodic code 28
     - -60 to 60 mV
     - 31.89 mV
     - tt only
     - extracted core, 2565a91
   * - balance_charge
     - charge of each balance pulse, tail included
     - 3.8 to 4.2 nC
     - 3.92 to 4.07 nC
     - ff
     - extracted core, 2565a91
   * - peak_excess
     - peak electrode current less the settled current, from the code edge
       5 us before a 20 us pulse to 2 us after its end, codes 1, 18 and 31 of
       each polarity
     - at most 60 uA
     - 8.75 uA
     - ff
     - extracted core, 2565a91
   * - readout_gain
     - VRO minus VCM over the electrode voltage
     - 1.9 to 2.1
     - 1.975 to 2.021
     - ff
     - extracted core, 2565a91
   * - readout_settling
     - connect edge to VRO within 1% of its step
     - at most 5 us
     - 3.78 us
     - ff
     - extracted core, 2565a91
   * - readout_pm
     - phase margin of rdo_ota in the connect phase
     - at least 60 deg
     - 88.40 deg
     - ff
     - extracted core, 2565a91

The channel bench runs the whole channel with the controller in d_cosim
through one biphasic pulse and its balancing.

.. list-table:: Pulse and balancing, run 2565a91
   :header-rows: 1

   * - Corner
     - Cathodic charge
     - Anodic charge
     - Imbalance
     - Balance pulses
     - Balance pulse charge
     - Residual
   * - tt_3v3_27c
     - 112.05 nC
     - 71.96 nC
     - 80.29 mV
     - 6
     - 3.93 to 4.06 nC
     - -32.28 mV
   * - ss_2v5_0c
     - 111.97 nC
     - 71.93 nC
     - 80.20 mV
     - 5
     - 3.94 to 4.05 nC
     - -40.19 mV
   * - ff_4v6_70c
     - 112.27 nC
     - 72.00 nC
     - 80.63 mV
     - 7
     - 3.92 to 4.07 nC
     - -24.66 mV
   * - tt_3v3_27c, codes 18 and 28
     - 72.03 nC
     - 111.93 nC
     - 79.74 mV
     - 6
     - 3.97 to 4.03 nC
     - 31.89 mV

Typical curves
--------------

The curves are generated by ``doc/plot.sh``. The first three come from the
raw files of the clean-clone CI run of commit d18b088, with the core
extracted. DNL and INL are drawn in milli-LSB, each side against its own line
through zero and code 31.

.. image:: linearity.png
   :alt: DNL and INL against code, both polarities, three corners

The channel waveform shows the cathodic phase at code 28, the anodic phase at
code 18 and the balance pulses that follow (run d18b088). Each pulse starts and
ends without a spike. The spike between the phases in this picture, with both
enables low, came from the source's split node being pulled under the
electrode at the one-cycle gap (design failures log). With the two-cycle gap,
in run 2565a91, the current with both enables low stays within -21 and +17 uA
at every corner, the RET edges through the pin capacitance.

.. image:: channel.png
   :alt: electrode current and capacitor voltage through one pulse and its balancing

The wake-up bench releases power-down with code 31 and the ELEC enable
already applied, first on the sink and then on the source side. The electrode
connects at the settle detector's first trip, while the reference loops are
still settling, so the current overshoots full scale before it settles, with
a peak of 896 uA from the source at ff_4v6_70c in the d18b088 run.

.. image:: wakeup.png
   :alt: electrode current after power-down release, sink and source

Full scale against driver drop and the model's efficiency come from
``make sweeps``, which runs the model bench at the three corners and collects
its curves in ``doc/model_sweeps.csv``. The two figures below come from
``make sweeps`` on commit 97e2b93, run on 21 December 2026 at 04:04 UTC with
the core extracted and the settling energy counted. The solid curves
are the code-31 ramps of both drivers with the bias block at the corner's
supply, and the dashed curves are the fitted model over 0.3 to 1.2 V. The lower
panels give the model less the transistors as a share of the transistors' full
scale at 1 V, which is the figure of the ``model_agreement`` row.

.. image:: drop.png
   :alt: full-scale current against driver drop, transistors and model, both polarities, three corners

Efficiency is the energy delivered into 2 kOhm and 500 nF during one 200 us
phase from an uncharged capacitor, over the energy drawn from VDD, VDIG and
the IBIAS pin. The corners differ by less than 0.1 point, so their curves lie
on top of each other.

.. image:: efficiency.png
   :alt: model efficiency against code at 2.5 V and against supply at code 31

Output stage model
------------------

The Verilog-A module ``minstim_driver`` (``model/minstim_driver.va``) models
both drivers and the quiescent current of the channel. ``make model`` compiles
it with OpenVAF for ngspice. Each side sets its current from the code and
holds it down to a knee in the driver drop, below which the current follows
the drop. The knee and its sharpness n both grow linearly with the set
current:

.. math::

   I_\mathrm{set} = I_\mathrm{LSB} \sum_{b=0}^{4} 2^b (1 + e_b) d_b, \qquad
   V_\mathrm{knee} = V_\mathrm{unit} + I_\mathrm{set} R_\mathrm{cas}, \qquad
   n = n_0 + n_1 I_\mathrm{set}

.. math::

   I = s \, I_\mathrm{set} \, h\left(\frac{V_\mathrm{drop}}{V_\mathrm{knee}}\right), \qquad
   h(x) = \frac{x}{\left(1 + |x|^n\right)^{1/n}}

The drop is V(ELEC) for the sink and VDD - V(ELEC) for the source. The factor
s follows the side's enable input and switches from 0 to 1 as the input
crosses half of VDIG. While it is 0, the set current flows from VDD to GND
through the dummy path and none reaches ELEC. VDD also draws
``iq_vdd + iq_vdd_slope (VDD - 2.5 V)``, and VDIG and IBIAS draw the constants
``iq_vdig`` and ``iq_ibias``. The codes are the instance parameters
``code_sink`` and ``code_source``.

.. list-table:: Ports of ``minstim_driver``
   :header-rows: 1

   * - Port
     - Function
   * - elec
     - electrode
   * - sink_enable, source_enable
     - enables of the two sides, at VDIG levels
   * - vdd, vdig, gnd
     - supplies and ground
   * - ibias
     - bias pin

The model bench (``model/bench.tcl``) fits every parameter at each corner
from transistor decks of both drivers with the bias block, the core
extracted. Each bit is simulated alone while the driver drop falls from 1 V to
0.4 V and then to 20 mV in 5 mV steps. The bit currents at 1 V give the
current steps: the LSB is their sum over 31, and each bit error is that bit
against its share of the sum. A knee and a sharpness are fitted by least
squares to each of the ramps of codes 2, 4, 8 and 16, and least-squares lines
through them against the set current give the unit drop and the cascode
resistance, and n\ :sub:`0` and n\ :sub:`1`. The sharpness search stops at 64.
The quiescent currents come from a transient of the whole channel, idle and
powered up with both enables low, at 2.5 V and 4.6 V.

Two transistor ramps are held out of the fit, and no parameter is taken from
them:

- The code-31 ramp from 1.25 V to 50 mV gives ``fs_error_pct``, the largest
  difference between model and transistors over drops of 0.3 to 1.2 V as a
  share of the transistors' code-31 current at 1 V. This is the figure of the
  ``model_agreement`` row.
- The code-1 ramp below 1 V gives ``code1_error_pct``, the largest difference
  over the ramp, model less transistors, as a share of the code-1 current at
  1 V. That current is bit 0 of the fit, so only the headroom is held out. The
  figure is printed only.

The tables below come from ``signoff sim signoff/minstim.toml model`` at each
corner on commit 7332756, with SNK_EN and SRC_EN added to the macro's
subcircuit as unused pins.

.. list-table:: Fitted parameters (sink / source)
   :header-rows: 1

   * - Parameter
     - tt_3v3_27c
     - ss_2v5_0c
     - ff_4v6_70c
   * - ``lsb`` (uA)
     - 20.018 / 20.006
     - 20.003 / 19.996
     - 20.053 / 20.021
   * - largest bit error (%)
     - 0.0010 / 0.0034
     - 0.0008 / 0.084
     - 0.0017 / 0.0016
   * - ``unit_drop`` (mV)
     - 100.7 / 100.5
     - 108.2 / 110.7
     - 92.5 / 92.8
   * - ``cascode_resistance`` (Ohm)
     - 40.5 / 57.1
     - 50.2 / 76.7
     - 36.3 / 45.9
   * - ``sharpness``, n\ :sub:`0`
     - 17.45 / 21.29
     - 13.85 / 15.92
     - 23.39 / 29.05
   * - ``sharpness_slope``, n\ :sub:`1` (1/mA)
     - 6.49 / 11.50
     - 1.74 / -5.77
     - 12.64 / 7.98
   * - knee at code 31 (mV)
     - 125.9 / 135.9
     - 139.3 / 158.2
     - 115.0 / 121.3
   * - sharpness at code 31
     - 21.5 / 28.4
     - 14.9 / 12.3
     - 31.2 / 34.0
   * - ``iq_vdd`` at 2.5 V (uA)
     - 226.4
     - 225.7
     - 226.5
   * - ``iq_vdd_slope`` (uA/V)
     - 4.65
     - 5.57
     - 4.39
   * - ``iq_vdig`` (uA)
     - 0.0008
     - -0.0013
     - 1.98
   * - ``iq_ibias`` (uA)
     - 9.97
     - 9.99
     - 10.02

Each driver's code is presented 5 us before its ELEC enable rises and held
5 us after it falls, and for those 10 us of each phase the code's full current
flows from VDD through the dummy path. The bench therefore simulates one phase
of each polarity, code and supply into the electrode load for 210 us, with the
enable asserted for the middle 200 us, and takes efficiency as the energy
delivered over the energy drawn from VDD, VDIG and the IBIAS pin in all
210 us. In the runs of commit 7332756 the settling lowers efficiency at full
scale and 2.5 V from 39.5% for the 200 us at ELEC alone to 37.6%, at every
corner. The model bench of run d18b088, on the rebuilt drivers, gave
``fs_error_pct`` of at most 0.0068%, ``code1_error_pct`` of -1.10 to -2.16%
and ``efficiency_pct`` of 37.52 to 37.65% at the three corners, and that of
run 2565a91 ``fs_error_pct`` of at most 0.0068% and ``efficiency_pct`` of
37.55 to 37.65%.

.. list-table:: Model figures (sink / source)
   :header-rows: 1

   * - Figure
     - tt_3v3_27c
     - ss_2v5_0c
     - ff_4v6_70c
   * - ``fs_error_pct`` (%)
     - 0.0009 / 0.0036
     - 0.0007 / 0.097
     - 0.0013 / 0.0016
   * - ``code1_error_pct`` (%)
     - -1.76 / -1.31
     - -2.19 / -1.87
     - -1.41 / -1.08
   * - ``efficiency_pct`` at 2.5 V, code 31 (%)
     - 37.66 / 37.64
     - 37.66 / 37.64
     - 37.67 / 37.59
   * - the same without settling (%)
     - 39.54 / 39.52
     - 39.54 / 39.52
     - 39.55 / 39.47

The largest ``fs_error_pct``, 0.097% on the source side at ss_2v5_0c, comes
from the bit errors there. The five source bits measured alone add up to
0.07% more than code 31 measured at once, and the model adds them. This is
well inside the 2% of the ``model_agreement`` row. ``code1_error_pct`` is
largest between 95 and 117 mV, just above the knee, where the transistor
current leaves regulation more abruptly than h(x) allows. Efficiency misses
the 40% of the stretch row. At full scale and 2.5 V the quiescent current of
about 236 uA is more than a quarter of the current drawn, and efficiency falls
to 20% at 4.6 V because the extra supply is dropped across the driver.

Pulse sequence
--------------

The controller counts CLK cycles of 10 us. START is synchronised to CLK, and
only its rising edge counts. START must stay high, then low, for at least one
CLK cycle each. The codes are sampled at the CLK edge that asserts BUSY, two to
three cycles after START rises. START edges are ignored while BUSY is asserted
or after BAL_FAIL, and START held high gives one pulse only.

Every pulse reaches ELEC through a separate enable for each driver, which is
high exactly in the cycles listed below. The driver's code, and RET for a
sink pulse, are presented at the falling CLK edge half a cycle (5 us) before
the enable rises and removed at the falling edge half a cycle after it falls.
In those 5 us the driver settles at the code's full current into its dummy
cascode, and at the enable the current is steered to ELEC, where each pulse
keeps its full length. The comparator decision is sampled at the falling edge
in READ_DECIDE, where the readout is disconnected from ELEC, so that a balance
pulse's code and RET can be presented at that edge.

.. list-table:: Pulse and balancing states
   :header-rows: 1
   :widths: 18 10 30 16 26

   * - State
     - Cycles
     - Driver
     - RET
     - Readout and comparator
   * - WAKE
     - 1
     - both idle, power-down released
     - GND
     -
   * - CATHODIC
     - 20
     - sink at CODE_CATH, its code and RET from the falling edge in WAKE
     - VDD (GND at code 0)
     -
   * - GAP
     - 2
     - both idle; RET falls at the first falling edge, once the sink has let go of ELEC
     - GND
     -
   * - ANODIC
     - 20
     - source at CODE_ANOD, its code from the second falling edge in GAP, once RET is down
     - GND
     -
   * - READ_RESET
     - 1
     - both idle
     - GND
     - reset to VCM, input grounded
   * - READ_CONNECT
     - 1
     - both idle
     - GND
     - connected to ELEC
   * - READ_DECIDE
     - 1
     - both idle
     - GND
     - connected, strobed at the start of the cycle
   * - BALANCE
     - 1
     - sink or source at code 20
     - VDD for a sink pulse, GND for a source pulse
     -

Balancing repeats READ_RESET, READ_CONNECT, READ_DECIDE and BALANCE. At the
end of READ_DECIDE the controller reads the held latch outputs. CMP_HI (ELEC
above the upper window edge) gives a sink pulse and CMP_LO (ELEC below the
lower edge) a source pulse. A balance pulse carries 20 LSB for one cycle,
which is 4 nC or 8 mV on 500 nF. After the first reading inside the window the
controller gives two more pulses in the same direction back to back, then a
confirming measurement, and returns to SLEEP with power-down asserted. With
codes 28 and 18 in the channel bench of run d18b088, power-down followed the
anodic phase by 240 us after six balance pulses at tt_3v3_27c, by 200 us after
five at ss_2v5_0c and by 280 us after seven at ff_4v6_70c.

Each edge at ELEC is the bias block's 10 uA string current through res_high_po
(VTH_HI - VCM or VCM - VTH_LO, 100 mV nominal) divided by the readout gain. The
gain is a capacitor ratio and does not track the resistor, and the edges
therefore move with the resistor corner and the temperature. The ±50 mV figure
holds only near the typical corner. The window is wider at the slow,
high-resistance corner. Design review finding 2 puts the upper edge at 56.2 mV
at ELEC at ss, 0 C, and at ss_2v5_0c an electrode 55 mV from RET reads inside
the window. At the fast corner at 2.5 V and 0 C the window is narrower, and
45 mV reads outside. Both readings come from a measurement through the macro
with every analog leaf extracted, filed as "Datasheet: the window comparator is
not ±50 mV at ELEC at every corner". Its bench is not in the repository, and CI
does not run it. The specification sets no tolerance on the window, and the
residual rows that it serves are met at each of their corners (run 2565a91).

Balancing gives up, asserts BAL_FAIL and powers down with RET grounded in any
of these cases:

- both latches read outside at once,
- a reading lies on the side opposite the last balance pulse,
- the needed pulse would oppose the sign of CODE_CATH - CODE_ANOD while the
  two codes differ by 2 or more,
- the electrode still reads outside after as many pulses as the two codes
  differ, plus 4.

Only RSTN clears BAL_FAIL. A stuck comparator can therefore move at most a
few nC into the tissue.

After reset the controller runs one recovery pass before it accepts START,
because a reset in mid-pulse can leave charge on the electrode. The pass wakes
the channel, strobes the comparators with the readout in reset (a latch that
reads outside there is stuck, and the pass ends in BAL_FAIL), and then
balances with the codes ignored. It keeps the direction of its first outside
reading and allows 40 pulses. BUSY is asserted during the pass.

Controller registers
--------------------

The controller has no register interface. Its state is held in the registers
below, all cleared by RSTN, so the reset state is SLEEP with power-down
asserted.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Register
     - Bits
     - Function
   * - state
     - 4
     - sequence state (SLEEP, WAKE, CATHODIC, GAP, ANODIC, CHECK_RESET,
       CHECK_STROBE, READ_RESET, READ_CONNECT, READ_DECIDE, BALANCE, FAILED)
   * - count
     - 5
     - cycle within a phase, 0 to 19
   * - cath, anod
     - 5 each
     - codes sampled when BUSY is asserted
   * - recovered
     - 1
     - set when the recovery pass after reset ends inside the window
   * - dir_set, dir_sink
     - 1 each
     - a balance direction is chosen, and it is the sink
   * - pulses
     - 6
     - balance pulses given in this pass
   * - finish
     - 2
     - finish pulses still to give
   * - confirm
     - 1
     - the next reading inside the window ends balancing
   * - start_sync, start_last
     - 2, 1
     - START synchroniser and edge detector
   * - awake
     - 1
     - power-down released (``pd`` is its inverse)
   * - snk_code, src_code
     - 5 each
     - array codes, registered at the falling edge
   * - snk_en, src_en
     - 1 each
     - ELEC enables
   * - verdict, verdict_sink
     - 3, 1
     - outcome of a comparator reading (clear, fail, done, finish or pulse) and its direction, taken at the falling edge in READ_DECIDE and CHECK_STROBE
   * - disconnect
     - 1
     - readout disconnected at the falling edge in READ_DECIDE
   * - ret_vdd
     - 1
     - RET tied to VDD (``ret_gnd`` is its inverse), registered at the falling edge
   * - rdo_rst, rdo_conn, cmp_strobe
     - 1 each
     - readout reset, readout connection, comparator strobe
   * - busy, bal_fail
     - 1 each
     - the BUSY and BAL_FAIL flags

.. list-table:: Constants
   :header-rows: 1

   * - Name
     - Value
     - Use
   * - PHASE_LAST
     - 19
     - last cycle of a 20-cycle phase
   * - BALANCE_CODE
     - 20
     - code of every balance pulse
   * - RECOVERY_LIMIT
     - 40
     - pulse limit of the recovery pass after reset

Power-down and wake-up
----------------------

Power-down is asserted in SLEEP and after BAL_FAIL, and released in WAKE, one
cycle before the cathodic phase. In power-down the bias block cuts every branch
from VDD and releases the IBIAS pin through a transmission gate, so the macro
draws nothing from the bias source. Both drivers are idle with their upper
cascodes off, so ELEC is high impedance. The return switch grounds RET through
its nfet, which needs no bias. PD enters the macro through a kit inverter, so that a level shifter that powers
up without VDIG holds the channel powered down.

The supply current in power-down, IBIAS pin included, is 0.026 uA at
ff_4v6_70c. Wake-up to within 2% of the settled full-scale current takes at
most 4.37 us, at ss_2v5_0c in run 2565a91 (4.70 us in run d18b088, before the
reference amplifiers' slew devices were shortened so that their bias lines come
up sooner). The wakeup bench releases power-down with code 31 and the ELEC
enable already present, so the electrode waits for the driver's settled flag.
In the pulse sequence the cathodic code arrives half a cycle after power-down
is released, and the enable half a cycle later.

The fullscale, stability, readout, wakeup and pulse benches were also run once
at eight crossed corners outside the locked three (``make crossed`` on the
circuits of commit d175f2e, with the core extracted and the other leaves from
their schematics, figures in ``doc/crossed_corners.csv``). Every row is met at
every crossing. The peak current excess is at most 11.9 uA, the wake-up at most
4.64 us (ss, 2.5 V, 0 C with low resistors and capacitors; 4.53 us at sf, 2.5 V,
0 C), and the driver phase margin at least 56.1 degrees.
