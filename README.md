# Minstim

Minstim is one bipolar current-stimulator channel for a head-mounted, inductively powered deep-brain-stimulation implant, built as a hard macro in SKY130. It drives a stimulation electrode (ELEC) against a return electrode (RET) with biphasic, cathodic-first pulses of 0 to 620 uA in 20 uA steps, from an adaptive supply of 2.5 to 4.6 V, and then balances the residual charge actively. Source and sink current must match, because any cathodic and anodic difference stays in the tissue as charge.

The output stage is a triode servo. A 5-bit binary-weighted array of g5v0d10v5 devices sits at the electrode on each side, every unit in triode at 100 mV drain-source voltage, with no mirror after a DAC. A reference amplifier holds a replica unit at 100 mV while it carries the 20 uA reference, and a servo amplifier drives a regulating cascode so that the array's common drain follows the replica's drain. The headroom is therefore 100 mV plus one cascode.

Each pulse starts from a settled loop. The controller presents a driver's code and RET half a clock cycle (5 us) before that driver's ELEC enable and removes them half a cycle after it. While the code is present and ELEC is not enabled, the code's full current flows through the lower cascode and a dummy upper cascode to the opposite rail (VDD for the sink, GND for the source) with the servo loop closed. A settle detector sets a held flag once the common drain is within about 15 mV of the replica drain (a design figure from the pair's 1:1.5 ratio in weak inversion, not measured), and ELEC connects at the later of the enable and that flag. Two gate drivers, each turning on at 30 uA and off at 2.5 uA, then steer the current from the dummy cascode to the ELEC cascode, and the dummy lets go only once the ELEC cascode's gate is near its rail, so the split node between the cascodes stays at its level. At the pulse end the current returns to the dummy path the same way, before the code is removed. The gap between the phases is two cycles: RET falls at the falling edge of the first, once the sink has let go of ELEC, and the anodic code arrives at the falling edge of the second, once RET is down. Every bit gate rests on the gate line while its array is idle, and break-before-make switches ground only the deselected gates when a code arrives. On the sink side the upper cascodes also split the drain voltage, so that neither nfet reaches the 3 V where impact ionisation current would reach the electrode.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, electrical characteristics with their runs, the output-stage model, the pulse sequence and the main curves.

## Block diagram

```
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
 core = source_driver + sink_driver, without the reference amplifiers; every block is drawn
 driver = triode array with replica and two cascodes + servo amplifier + reference amplifier
```

Every 1.8 V control line enters through a kit standard cell at VDIG before its level shifter. The controller is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim with Verilator.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| VDD, GND | 2.5 to 4.6 V | supply | stimulator supply, ground |
| VDIG | 1.8 V | supply | logic and level-shifter supply |
| IBIAS | VDD | input | 10 uA bias current into the pin |
| CLK | VDIG | input | 100 kHz clock |
| RSTN | VDIG | input | asynchronous reset, active low |
| START | VDIG | input | a rising edge starts one biphasic pulse and its balancing. START is synchronised to CLK and must stay high, then low, for at least one CLK cycle each. Edges while BUSY is asserted or after BAL_FAIL are ignored, and START held high gives one pulse only. |
| CODE_CATH[4:0], CODE_ANOD[4:0] | VDIG | input | amplitudes in LSB, sampled at the CLK edge that asserts BUSY (two to three cycles after START rises) |
| ELEC, RET | analog | inout | stimulation and return electrodes |
| BUSY, BAL_FAIL | VDIG | output | pulse or balancing in progress, balancing gave up |

## Results

Corners are tt_3v3_27c (tt, 3.3 V, 27 C, VDIG 1.8 V), ss_2v5_0c (ss, 2.5 V, 0 C, high R and C, VDIG 1.62 V) and ff_4v6_70c (ff, 4.6 V, 70 C, low R and C, VDIG 1.98 V). Only the model rows come from the model.

The figures come from `make test` in the clean-clone CI run of commit 2565a91 (2026-12-21, 10:57 to 11:29 UTC, 31.6 minutes on 8 cores with nothing else on the machine, over the 30-minute aim), in which `signoff run` gave SIGNOFF PASS for every configuration: `signoff/core.toml`, `signoff/minstim.toml` and the nine single-leaf configurations. The four core leaves are simulated from their Magic extraction (capacitance only) and every other block from its schematic, with junction areas and wire-load estimates. The long transients (channel, pulse, wakeup, iq) run at ngspice's default reltol of 1e-3 and everything else at 1e-4; the two compliance rows ramp the driver drop in a 1 s transient and the linearity row steps the code in one instead of sweeping it; the stability and mismatch decks hold the servos' flags at their pulse levels through 1 kOhm, and the stability deck sets a gmin floor of 1e-10 S. The failures log (Simulation time, and Stability operating point with the held flags) gives what each of these moved. The last column gives the same rows from the clean-clone CI run of commit d18b088, before the two-cycle gap, the reference amplifiers' shorter slew devices and these deck changes. Each figure is the worst over the corners that its row names.

| Row | Limit | Worst, 2565a91 | Corner | Worst, d18b088 |
|---|---|---|---|---|
| full-scale current, code 31, 1 V driver drop | 589 to 651 uA | 619.85 to 621.64 uA | ss, ff | 619.85 to 621.64 uA |
| full-scale current on the extracted core (`signoff/core.toml`) | 589 to 651 uA | 619.85 to 621.64 uA | ss, ff | 619.85 to 621.64 uA |
| compliance droop, 1 V to 0.4 V driver drop | at most 2% | 0.00074% | ss | 0.00074% |
| current change up to a drop of VDD - 0.2 V, codes 1 and 31 (project row) | at most 2% | 0.099% | ff | 0.099% |
| source/sink mismatch, mean and 3 sigma of 30 samples | within 3% | 2.88% | ss | 2.88% |
| DNL, both polarities | at most 0.5 LSB | 0.0001 LSB | ss | 0.0001 LSB |
| INL, both polarities | at most 1 LSB | 0.0005 LSB | ss | 0.0005 LSB |
| imbalance, codes 28 and 18 | 70 to 90 mV | 80.29 mV | tt only | 80.54 mV |
| residual 1 ms after the anodic phase, codes 28 and 18 | within 60 mV | -40.19 mV | ss | -40.21 mV |
| residual, codes 18 and 28 (project row) | within 60 mV | 31.89 mV | tt only | 31.61 mV |
| balance pulse charge (project row) | 3.8 to 4.2 nC | 3.92 to 4.07 nC | ff | 3.92 to 4.07 nC |
| peak current excess from the code edge to 2 us after the pulse, codes 1, 18, 31 (project row) | at most 60 uA | 8.75 uA | ff | 8.75 uA |
| wake-up to 2% of full scale | at most 5 us | 4.37 us | ss | 4.70 us |
| quiescent current, active, from VDD, VDIG and the IBIAS pin | at most 250 uA | 243.0 uA | tt only | 243.0 uA |
| supply current in power-down, IBIAS pin included | at most 1 uA | 0.030 uA | ff only | 0.030 uA |
| phase margin, driver loops at codes 1 and 31 | at least 45 deg | 56.5 deg | ff | 56.5 deg |
| phase margin, readout | at least 45 deg | 88.10 deg | ff | 88.09 deg |
| readout gain, ELEC to VRO (project row) | 1.9 to 2.1 | 1.975 to 2.021 | ff | 1.975 to 2.021 |
| readout settling to 1% (project row) | at most 5 us | 3.78 us | ff | 3.78 us |
| readout phase margin in the connect phase (project row) | at least 60 deg | 88.40 deg | ff | 88.40 deg |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus, no corner | 0, 0 |
| model against transistors, full scale over drops of 0.3 to 1.2 V, on the code-31 ramp that the fit never saw | at most 2% | 0.0068% | ss | 0.0068% |
| efficiency at full scale and 2.5 V, settling included (stretch row, model) | at least 40% | 37.55%, not met | ss | 37.52%, not met |
| controller through the OpenROAD flow: routing violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 2496.5 ns, 0.205 ns | flow's slow and fast Liberty corners | 0, 2496.3 ns, 0.209 ns |

The flow's figures come from the flow bench of the same run, with 469 cells in 8,134 um2 of core in run d18b088, with the codes and RET registered at the falling clock edge and constrained to settle within a quarter period, which sets the setup slack. The model rows come from the model bench of the same run; its parameters are fitted in each run to the same corner's transistor decks with the core extracted, to the ramps of codes 2, 4, 8 and 16, and the code-31 and code-1 ramps are held out. On the code-1 ramp the model was off by at most -2.16% in run d18b088 (ss, printed as `code1_error_pct`, no row). The readout, its comparators and the bias block are simulated from their schematics in these rows, so they see the extracted core only through the electrode and the bias lines.

The mismatch figure rose from -2.15% (run 36d63a8) to 2.88% (run d18b088), when the source servo's first stage was reshaped for headroom at 2.5 V (design failures log, Source servo first stage at sf, 2.5 V, 0 C) with its pair and loads at their old areas; the cause of the rise was not traced. The row is met with 4% of its limit to spare. With every leaf extracted it reached 3.25% and failed (run 0a2b6bb, design failures log, Channel with every leaf extracted), which is why the channel still simulates the nine newer leaves from their schematics.

The drawn core passes DRC in KLayout and Magic and LVS in netgen, and its planted layout fault (a unit of bit 3 drawn on the gate line of bit 4) is caught by LVS. The planted faults of the channel are a missing unit in the sink's bit 4 (caught by the DNL row), the controller leaving RET grounded in sink pulses (caught by its Icarus bench) and, in `signoff/core.toml` because its fullscale bench includes the bias block, a sink reference mirror device drawn at l = 8 um instead of 10 um (caught by the fullscale row; the sink current is 698 to 700 uA, and the model bench's fitted `lsb_ua` moves from 20.017 to 22.545 uA at tt_3v3_27c in a single run on a patched copy):

Every analog leaf is drawn by its own Magic script in `layout/`. The core's four are signed off together by `signoff/core.toml`, and each other leaf on its own by its configuration in `signoff/` (DRC in KLayout and Magic, LVS, pex and one row of its own at the three corners). Areas as signoff measures them, and each leaf's own row, in run 2565a91:

| Leaf | Area | Own row | Worst figure |
|---|---|---|---|
| sink_array | 28,428 um2 | (core: fullscale) | |
| source_array | 32,589 um2 | (core: fullscale) | |
| servo_amp_sink | 39,210 um2 | (core: fullscale) | |
| servo_amp_source | 32,952 um2 | (core: fullscale) | |
| bias | 48,505 um2 | both reference currents within 1% | +0.25% (ff) |
| ref_amp_sink | 9,005 um2 | reference loop phase margin, at least 45 deg | 86.8 deg (ff) |
| ref_amp_source | 9,580 um2 | reference loop phase margin, at least 45 deg | 80.9 deg (tt) |
| return_switch | 5,325 um2 | on-resistance at 620 uA, at most 150 Ohm | 59.4 Ohm (ss) |
| readout | 28,289 um2 | readout gain, 1.9 to 2.1 | 1.953 (ff) |
| rdo_ota | 4,944 um2 | phase margin in the connect phase, at least 60 deg | 88.1 deg (ff) |
| latch_comp | 10,685 um2 | correct decisions 3 mV either side of both thresholds, 4 of 4 | 4 (every corner) |
| ls_up | 815 um2 | slower edge at VDIG 1.62 V, at most 100 ns | 28.2 ns (ss) |
| ls_down | 54 um2 | slower edge, at most 100 ns | 3.1 ns (ss) |

![drawn leaves](doc/leaves_layout.png)

The picture shows, from the top, the sink driver's array, servo and reference amplifiers, the source driver's, then the bias block, the readout (its amplifier under the capacitor array) and a window comparator, and last the return switch, the readout amplifier alone and the two level shifters.

The channel bench runs the whole channel, with the controller in d_cosim and the core extracted, through one biphasic pulse and its balancing (run 2565a91). The charges are those delivered at ELEC while each enable is high, each balance pulse with its tail:

| Corner | Cathodic charge | Anodic charge | Imbalance | Balance pulses | Balance pulse charge | Residual |
|---|---|---|---|---|---|---|
| tt_3v3_27c | 112.05 nC | 71.96 nC | 80.29 mV | 6 | 3.93 to 4.06 nC | -32.28 mV |
| ss_2v5_0c | 111.97 nC | 71.93 nC | 80.20 mV | 5 | 3.94 to 4.05 nC | -40.19 mV |
| ff_4v6_70c | 112.27 nC | 72.00 nC | 80.63 mV | 7 | 3.92 to 4.07 nC | -24.66 mV |
| tt_3v3_27c, codes 18 and 28 | 72.03 nC | 111.93 nC | 79.74 mV | 6 | 3.97 to 4.03 nC | 31.89 mV |

Crossed corners, outside CI: `make crossed` runs the fullscale, stability, readout, wakeup and pulse benches once at eight crossings of the specification's ranges (slow and cold at 4.6 V, slow and hot at 2.5 V, fast and hot and fast and cold at 2.5 V, slow transistors with low resistors and capacitors, fast transistors with high ones, and sf and fs at 2.5 V), with the core extracted and the other leaves from their schematics (`crossed/crossed.toml`). In its run on the circuits of commit d175f2e (2026-12-21; the table names 419921b, which only added the new leaves' files while it ran) every row is met at every crossing: the peak current excess is 0.38 to 11.9 uA, the wake-up at most 4.64 us (ss, 2.5 V, 0 C, low resistors and capacitors; 4.53 us at sf, 2.5 V, 0 C, where it was 5.0017 us before the reference amplifiers' slew devices were shortened), and the driver phase margin at least 56.1 degrees. `doc/crossed_corners.csv` holds the figures of that run.

The pulse bench gives peak excesses of 0.57 to 5.05 uA at tt_3v3_27c, 0.94 to 4.88 uA at ss_2v5_0c and 0.38 to 8.75 uA at ff_4v6_70c (run d18b088), against 52.6 to 754 uA before. In single-bench runs of the pulse bench on commit 411eb0e, whose circuits are those of d18b088, the sink reached 90% of its current within 0.10 to 0.14 us of each enable and the source within 0.16 to 0.30 us at ss_2v5_0c and ff_4v6_70c, and at each pulse end the current fell within about 0.2 us, so the two edges carry about the same charge. At wake-up the electrode connects at the settle detector's first trip, while the reference loops are still settling, and the current still peaks at 643 to 896 uA before it settles (design failures log, Peak at wake-up); no row holds that peak.

Between the phases the electrode now carries only the RET edges: in the channel bench of run 2565a91, with both enables low, the current stays within -21 and +17 uA at every corner (0.6 us after each enable edge left out), where the one-cycle gap had let the source's ELEC cascode junction conduct -448 uA at tt_3v3_27c and -1.10 mA at ff_4v6_70c (run d18b088; design failures log, Source split pulled under the electrode at the gap).

Open, and listed in `signoff/pending` with its reason: the efficiency stretch row (37.55% against 40%, from the model, settling included); the channel's rows with every leaf extracted, where mismatch (3.25%) and readout settling (5.078 us at ff) failed in run 0a2b6bb; and the CI time, 31.6 minutes in run 2565a91 against the 30-minute aim, after the builds were run in parallel and the linearity, stability and mismatch decks made cheaper (38.8 minutes in run 0a2b6bb with every leaf extracted, 36.8 in run d18b088). signoff starts the benches in the order of the specification's rows, so channel_reversed, a project row, starts 13.6 minutes in and runs 14 minutes, and the bit-4 fault's three linearity runs follow it.

## Tools

The project needs ngspice with d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, the stock OpenROAD flow (OpenROAD-flow-scripts, found through `FLOW_HOME` or in `/opt/orfs/flow`), Magic with the kit's rc file, netgen, KLayout, tclsh with tcltest, and `signoff`, the project's tested sign-off command. `signoff run signoff/core.toml` checks the drawn core (DRC, LVS, extraction and its full-scale row), each other leaf has a configuration of its own (`signoff/LEAF.toml`, with the corners of `signoff/leaf_corners.toml`), and `signoff run signoff/minstim.toml` judges every row of the specification at its corners, with the core simulated from its extracted layout and the other leaves from their schematics. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, each with its reason.

## Use

On a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make` | builds the controller library for d_cosim and runs the whole channel at tt_3v3_27c, printing its imbalance, residual, delivered charges and balance pulses |
| `make layout` | draws the thirteen leaves with Magic into `build/layout/` and prints their areas |
| `make test` | builds everything, runs the Tcl measurement tests, the controller's Icarus benches and its synthesis with a latch check, then `signoff run` whole on every configuration in `signoff/`, side by side, and prints `signoff/pending` |
| `make model` | compiles the output stage's Verilog-A model (`model/`) with OpenVAF into `build/model/` |
| `make flow` | takes the controller through the stock OpenROAD flow on sky130hd (`flow/`) into `build/flow/` and prints its routing violations, worst setup and hold slack over the slow and fast corners, cell count and core area, as its sign-off bench does |
| `make leaves-plot` | redraws `doc/leaves_layout.png` from the built layouts with KLayout in batch (`$PYTHON_EXE`) |
| `make sweeps` | outside CI: runs the model bench at the three corners and writes its full-scale curves and efficiency table to `doc/model_sweeps.csv` |
| `make datasheet` | redraws the datasheet's curves (`doc/*.png`, gnuplot) from the last sign-off run in `build/signoff/minstim` and `doc/model_sweeps.csv` |
| `make crossed` | outside CI: runs the fullscale, stability, readout, wakeup and pulse benches once at eight crossed corners (`crossed/crossed.toml`) and writes `doc/crossed_corners.csv` |

CI runs `.ci/run`, which installs its Debian packages and then runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf blocks, and the parents `sink_driver`, `source_driver`, `core` and `minstim` that only wire leaves together |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | the controller's self-checking Icarus bench, its reset test and their runner |
| `layout/` | one Magic Tcl script for each drawn leaf of the core, their shared drawing procedures, and the script that plots the core |
| `bench/` | ngspice testbenches, one for each bench of the configurations |
| `tcl/` | measurement helpers (raw-file reader, charge, averaged current, DNL and INL, settling, mismatch) and the scripts that print each bench's figures |
| `tests/` | tcltest cases for the helpers, their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A model of the output stage and its sign-off bench, which fits it to the corner's transistor decks and compares it with them |
| `flow/` | the OpenROAD flow's configuration and constraints for the controller, and the script that runs it and reads its reports |
| `signoff/` | the configurations of the channel and of the drawn core, their locked limits and the pending list |
| `crossed/` | the crossed-corner configuration, which adds corners to the channel's, and the script that tabulates its run |
| `doc/` | the datasheet with its curves and their generator, the model sweeps, the design review table, the log of design failures, the picture of the drawn core and the crossed-corner figures |
