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

* code lines from a code voltage, through 1 kOhm
* codes 0 to 31 as a staircase, 20 us a code, in a transient rather than a DC sweep: ngspice
* fell back to gmin stepping at every point of the sweep, about 10 s a point, while each step of
* the staircase converges from the last. Gear integration, because the trapezoidal rule rang by
* +-0.26 uA from step to step in the current of the electrode's voltage source. At tt_3v3_27c,
* core extracted, each current read 1 us before the next step was within 1e-5 uA of the DC sweep
vcode code 0 pwl(0 0 19u 0 19.5u 1 39u 1 39.5u 2 59u 2 59.5u 3 79u 3 79.5u 4 99u 4 99.5u 5 119u 5 119.5u 6 139u 6 139.5u 7 159u 7 159.5u 8 179u 8 179.5u 9 199u 9 199.5u 10 219u 10 219.5u 11 239u 11 239.5u 12 259u 12 259.5u 13 279u 13 279.5u 14 299u 14 299.5u 15 319u 15 319.5u 16 339u 16 339.5u 17 359u 17 359.5u 18 379u 18 379.5u 19 399u 19 399.5u 20 419u 20 419.5u 21 439u 21 439.5u 22 459u 22 459.5u 23 479u 23 479.5u 24 499u 24 499.5u 25 519u 25 519.5u 26 539u 26 539.5u 27 559u 27 559.5u 28 579u 28 579.5u 29 599u 29 599.5u 30 619u 30 619.5u 31)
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
option method=gear
tran 0.1u 640u 0 2u
let isnk_all = -i(velec_snk)
let isrc_all = i(velec_src)
linearize isnk_all isrc_all
let code_at = vector(32)
let isnk_at = vector(32)
let isrc_at = vector(32)
let k = 0
while k < 32
  let sample = 200 * k + 180
  let isnk_at[k] = isnk_all[sample]
  let isrc_at[k] = isrc_all[sample]
  let code_at[k] = k
  let k = k + 1
end

* one point a code, under the names of a sweep
setplot new
let code = tran2.code_at
let isnk = tran2.isnk_at
let isrc = tran2.isrc_at
settype voltage code
settype current isnk isrc
write linearity.raw code isnk isrc
.endc
.end
