minstim source and sink full-scale mismatch at 1 V driver drop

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
set filetype=ascii
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write mismatch.raw isnk isrc
.endc
.end
