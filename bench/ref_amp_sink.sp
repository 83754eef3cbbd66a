sink reference loop phase margin with the replica and the array's gate line

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
iib vdd ib 2.5u
vref vref 0 0.1

* replica on its 20 uA reference, and the 31 unit gates of code 31 with their drains held at the
* replica's level by the servo
xreplica repd vg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
iref vdd repd 20u
xunits vref vg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2 m=31
xreservoir0 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* loop broken at the amplifier's feedback input
vinj ref_in repd dc 0 ac 1
xdut ref_in vref vg pd pdb ib vdd 0 ref_amp_sink

.control
set units=degrees
ac dec 40 100 1e9
let gain = -v(repd) / v(ref_in)
let magnitude = db(gain)
let phase = cph(gain)
meas ac crossover when magnitude = 0 fall = 1
meas ac phase_at find phase at = crossover
let margin = 180 + phase_at
echo "crossover $&crossover Hz"
echo "pm_deg = $&margin"
.endc
.end
