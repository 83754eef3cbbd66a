# Minstim

Minstim is one bipolar current-stimulator channel for a head-mounted, inductively powered deep-brain-stimulation implant, built as a hard macro in SKY130. It drives a stimulation electrode (ELEC) against a return electrode (RET) with biphasic, cathodic-first pulses of 0 to 620 uA in 20 uA steps, from an adaptive supply of 2.5 to 4.6 V, and then balances the residual charge actively. Source and sink current must match, because any cathodic and anodic difference stays in the tissue as charge.

The output stage is a triode servo. A 5-bit binary-weighted array of g5v0d10v5 devices sits at the electrode on each side, every unit in triode at 100 mV drain-source voltage, with no mirror after a DAC. A reference amplifier holds a replica unit at 100 mV while it carries the 20 uA reference, and a servo amplifier drives a regulating cascode so that the array's common drain follows the replica's drain. The headroom is therefore 100 mV plus one cascode, and the compliance droop from 1 V to 0.4 V of driver drop is below 0.002%.

## Block diagram

```
 IBIAS ──> bias ──┬─ IREF_SNK, VREF_SNK ─────────────┐           ┌──────────── VDD
                  ├─ IREF_SRC, VREF_SRC ───────────┐ │           │ return_switch
                  └─ VCM, VTH_HI, VTH_LO, IB lines │ │           └──┬──── VDD/GND ──> RET
                                                   v v              │
 CLK  ─┐      ┌─ src_code[4:0] ─ ls_up x5 ─> source_driver ─┐       │  2 kOhm + 500 nF
 RSTN ─┤ ctrl ├─ snk_code[4:0] ─ ls_up x5 ─> sink_driver ───┴─ ELEC ┴── (bench load)
 START─┤ (SV, ├─ ret_vdd, ret_gnd ── ls_up ─> return_switch          │
 CODES─┤ d_   ├─ rdo_conn, rdo_rst ─ ls_up ─> readout <──────────────┘
       │cosim)├─ pd ─────────────── ls_up ─> every analog block    │ VRO
       │      ├─ cmp_strobe ─────── ls_up ─> window comparator      │
       │      <─ cmp_hi, cmp_lo ── ls_down <─ 2 x latch_comp <──────┘
       └──────┘
 core = source_driver + sink_driver
 driver = triode array with replica and cascode + servo amplifier + reference amplifier
```

Every 1.8 V control line enters through a kit standard cell at VDIG before its level shifter. The controller is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim with Verilator.

## Results

Figures from `signoff run signoff/minstim.toml` on the schematic (transistors, junction areas and wire-load estimates), 2026-12-19. Corners are tt_3v3_27c (tt, 3.3 V, 27 C, VDIG 1.8 V), ss_2v5_0c (ss, 2.5 V, 0 C, high R and C, VDIG 1.62 V) and ff_4v6_70c (ff, 4.6 V, 70 C, low R and C, VDIG 1.98 V). No figure here comes from a model or an extracted layout yet.

RESULTS_TABLE

## Tools

The project needs ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, tclsh with tcltest, and `signoff`, the project's tested sign-off command. `signoff run signoff/minstim.toml` judges every row of the specification at its corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, each with its reason.

## Use

On a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make` | builds the controller library for d_cosim and runs the whole channel at tt_3v3_27c, printing its imbalance, residual, delivered charges and balance pulses |
| `make test` | builds everything, runs the Tcl measurement tests and the controller's Icarus benches, then `signoff run signoff/minstim.toml` whole, and prints `signoff/pending` |

CI runs `.ci/run`, which installs its Debian packages and then runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf blocks, and the parents `sink_driver`, `source_driver`, `core` and `minstim` that only wire leaves together |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | the controller's self-checking Icarus bench, its reset test and their runner |
| `bench/` | ngspice testbenches, one for each bench of `signoff/minstim.toml` |
| `tcl/` | measurement helpers (raw-file reader, charge, averaged current, DNL and INL, settling, mismatch) and the scripts that print each bench's figures |
| `tests/` | tcltest cases for the helpers, their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
