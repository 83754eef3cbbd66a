minstim linearity, codes 0 to 31 of each polarity at 1 V driver drop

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

* code lines from a swept code voltage, through 1 kOhm
vcode code 0 0
bbit0 d0_in 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bbit1 d1_in 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bbit2 d2_in 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bbit3 d3_in 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bbit4 d4_in 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
rd0 d0_in d0 1k
rd1 d1_in d1 1k
rd2 d2_in d2 1k
rd3 d3_in d3 1k
rd4 d4_in d4 1k

xdrivers elec_snk elec_src d0 d1 d2 d3 d4 pd pdb vdd driver_pair

velec_snk elec_snk 0 1.0
velec_src elec_src vdd -1.0

.control
set filetype=ascii
dc vcode 0 31 1
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write linearity.raw v(code) isnk isrc
.endc
.end
