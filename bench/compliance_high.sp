minstim current from 1 V driver drop up to vdd - 0.2 V, codes 1 and 31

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
voff off_in 0 0
roff off_in off 1k

xfull elec_snk31 elec_src31 on on on on on pd pdb vdd driver_pair
xlsb elec_snk1 elec_src1 on off off off off pd pdb vdd driver_pair

* drop ramped from 1 V to vdd - 0.2 V in 1 s: sweep 0 is 1 V, sweep 1 is vdd - 0.2 V; a slow
* transient rather than a DC sweep, for the reason given in the compliance deck, where the ramp's
* capacitance current at 1 s is about 0.01 nA
vsweep sweep 0 pwl(0 0 1 1)
edrop drop 0 vol='1 + (vdd - 1.2) * v(sweep)'
esnk31 snk31_in 0 vol='v(drop)'
vsnk31 snk31_in elec_snk31 0
esnk1 snk1_in 0 vol='v(drop)'
vsnk1 snk1_in elec_snk1 0
esrc31 src31_in 0 vol='vdd - v(drop)'
vsrc31 elec_src31 src31_in 0
esrc1 src1_in 0 vol='vdd - v(drop)'
vsrc1 elec_src1 src1_in 0

.control
* at most 10 ms steps, 100 points or more against the DC sweep's 11
tran 10m 1 0 10m
foreach side vsnk31 vsrc31 vsnk1 vsrc1
  let current = i($side)
  let change = 100 * abs(current - current[0]) / abs(current[0])
  let worst = vecmax(change)
  echo "droop_pct = $&worst"
end
let current = i(vsnk31)
let swing = v(drop)
let last = length(swing) - 1
print swing[0] swing[last] current[0] current[last]
.endc
.end
