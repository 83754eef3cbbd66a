rdo_ota phase margin in the readout's connect phase, loaded by both latch_comp inputs

.include $ROOT/spice/readout.spice
.include $ROOT/spice/latch_comp.spice

vsupply vdd 0 {vdd}
vcm vcm 0 1.0
vth_hi vth_hi 0 1.1
vth_lo vth_lo 0 0.9
iib_rdo vdd ib_rdo 5u
iib_hi vdd ib_hi 2.5u
iib_lo vdd ib_lo 2.5u

* connect phase held: reset low, connect high, powered up, strobe low
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vconn conn 0 {vdd}
vconnb connb 0 0
vstrobe strobe 0 0

* electrode at 0 V behind the 2 kOhm series resistance
velectrode cap_top 0 0 ac 1
rseries cap_top elec 2k
cwire_elec elec 0 0.5p

xreadout elec vro vcm conn connb rst rstb pd pdb ib_rdo vdd 0 readout
cwire_vro vro 0 0.1p
xcmp_hi vro vth_hi strobe hi pd pdb ib_hi vdd 0 latch_comp
xcmp_lo vth_lo vro strobe lo pd pdb ib_lo vdd 0 latch_comp

* the floating sense and feedback nodes take their reset voltages at the operating point
lsense xreadout.sense vcm 1e12
lfeedback xreadout.feedback vro 1e12

.control
set units=degrees
ac dec 40 100 1e9
let gain = v(xreadout.feedback) / (v(xreadout.sense) - v(xreadout.feedback))
let magnitude = db(gain)
let phase = cph(gain)
meas ac crossover when magnitude = 0 fall = 1
meas ac phase_at find phase at = crossover
let margin = 180 + phase_at
echo "pm_deg = $&margin"
.endc
.end
