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

* electrodes held 1 V from the active rail
velec_snk elec_snk 0 1.0
velec_src elec_src vdd -1.0

.control
dc velec_snk 0.4 1.0 0.02
let isnk = -i(velec_snk)
let last = length(isnk) - 1
let ref = isnk[last]
let droop_snk = 100 * (vecmax(isnk) - vecmin(isnk)) / ref
echo "droop_pct = $&droop_snk"
dc velec_src -0.4 -1.0 -0.02
let isrc = i(velec_src)
let last = length(isrc) - 1
let ref = isrc[last]
let droop_src = 100 * (vecmax(isrc) - vecmin(isrc)) / ref
echo "droop_pct = $&droop_src"
.endc
.end
