minstim compliance from 1 V to 0.4 V driver drop

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/bench/include/driver_pair.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice

vdd vdd 0 {vdd}

* control lines through 1 kOhm
vpd pd_in 0 0
rpd pd_in pd 1k
vpdb pdb_in 0 {vdd}
rpdb pdb_in pdb 1k
von on_in 0 {vdd}
ron on_in on 1k

xdrivers elec_snk elec_src on on on on on pd pdb vdd driver_pair

* each side's drop is ramped from 1 V down to 0.4 V in 1 s while the other side stays at 1 V, as a
* slow transient rather than a DC sweep: ngspice found no point of a DC sweep of this deck by direct
* Newton iteration and fell back to gmin stepping at every point, about 1500 iterations a point
* (design failures log, Simulation time), while each point of the ramp converges in a few iterations.
* The ramp draws the electrode node's capacitance current; at tt_3v3_27c it read 15 nA below the DC
* sweep at 0.5 V with a 0.6 ms ramp and 1.5 nA with a 6 ms ramp, so about 0.01 nA at 1 s
velec_snk elec_snk 0 pwl(0 1.0 1 0.4)
velec_src elec_src vdd pwl(0 -1.0 1 -1.0)

.control
* at most 10 ms steps, 100 points a side or more against the DC sweep's 31
tran 10m 1 0 10m
let isnk = -i(velec_snk)
let ref = isnk[0]
let droop_snk = 100 * (vecmax(isnk) - vecmin(isnk)) / ref
echo "droop_pct = $&droop_snk"
alter @velec_snk[pwl] = [ 0 1.0 1 1.0 ]
alter @velec_src[pwl] = [ 0 -1.0 1 -0.4 ]
tran 10m 1 0 10m
let isrc = i(velec_src)
let ref = isrc[0]
let droop_src = 100 * (vecmax(isrc) - vecmin(isrc)) / ref
echo "droop_pct = $&droop_src"
.endc
.end
