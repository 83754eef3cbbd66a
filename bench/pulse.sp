minstim current at pulse edges, codes 1, 18 and 31 of each polarity into the electrode load

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/minstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param high = {vdig}

* supplies through 1 Ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vdigital vdig_src 0 {vdig}
rdigital vdig_src vdig 1
xibias ibias vdd ibias_source

* control lines at vdig through 1 kOhm, 5 ns edges; pd released at 20 us
* pulses of 20 us every 40 us from 40 us: sink 1, source 1, sink 18, source 18, sink 31, source 31
vpd pd_src 0 pwl(0 {high} 20u {high} 20.005u 0)
vsnk0 snk0_src 0 pwl(0 0 40u 0 40.005u {high} 60u {high} 60.005u 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vsnk1 snk1_src 0 pwl(0 0 120u 0 120.005u {high} 140u {high} 140.005u 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vsnk2 snk2_src 0 pwl(0 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vsnk3 snk3_src 0 pwl(0 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vsnk4 snk4_src 0 pwl(0 0 120u 0 120.005u {high} 140u {high} 140.005u 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vsrc0 src0_src 0 pwl(0 0 80u 0 80.005u {high} 100u {high} 100.005u 0 240u 0 240.005u {high} 260u {high} 260.005u 0)
vsrc1 src1_src 0 pwl(0 0 160u 0 160.005u {high} 180u {high} 180.005u 0 240u 0 240.005u {high} 260u {high} 260.005u 0)
vsrc2 src2_src 0 pwl(0 0 240u 0 240.005u {high} 260u {high} 260.005u 0)
vsrc3 src3_src 0 pwl(0 0 240u 0 240.005u {high} 260u {high} 260.005u 0)
vsrc4 src4_src 0 pwl(0 0 160u 0 160.005u {high} 180u {high} 180.005u 0 240u 0 240.005u {high} 260u {high} 260.005u 0)
vtie_vdd tie_vdd_src 0 pwl(0 0 40u 0 40.005u {high} 60u {high} 60.005u 0 120u 0 120.005u {high} 140u {high} 140.005u 0 200u 0 200.005u {high} 220u {high} 220.005u 0)
vtie_gnd tie_gnd_src 0 pwl(0 {high} 40u {high} 40.005u 0 60u 0 60.005u {high} 120u {high} 120.005u 0 140u 0 140.005u {high} 200u {high} 200.005u 0 220u 0 220.005u {high})
rpd pd_src pd 1k
rsnk0 snk0_src snk0 1k
rsnk1 snk1_src snk1 1k
rsnk2 snk2_src snk2 1k
rsnk3 snk3_src snk3 1k
rsnk4 snk4_src snk4 1k
rsrc0 src0_src src0 1k
rsrc1 src1_src src1 1k
rsrc2 src2_src src2 1k
rsrc3 src3_src src3 1k
rsrc4 src4_src src4 1k
rtie_vdd tie_vdd_src tie_vdd 1k
rtie_gnd tie_gnd_src tie_gnd 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd snk0 snk1 snk2 snk3 snk4 src0 src1 src2 src3 src4 tie_vdd tie_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
rhi hi 0 1meg
rlo lo 0 1meg

* electrode load, empty at the start
vload elec elec_load 0
rseries elec_load cap_top 2k
cdouble cap_top ret 500n
.ic v(cap_top)=0 v(ret)=0

.control
set filetype=ascii
save time i(vload)
tran 0.01u 270u 0 10n

* sink pulses draw current out of the load, so their peak is the minimum
let iload = i(vload) * 1e6
meas tran settled_snk1 avg iload from=55u to=60u
meas tran peak_snk1 min iload from=40u to=62u
meas tran settled_src1 avg iload from=95u to=100u
meas tran peak_src1 max iload from=80u to=102u
meas tran settled_snk18 avg iload from=135u to=140u
meas tran peak_snk18 min iload from=120u to=142u
meas tran settled_src18 avg iload from=175u to=180u
meas tran peak_src18 max iload from=160u to=182u
meas tran settled_snk31 avg iload from=215u to=220u
meas tran peak_snk31 min iload from=200u to=222u
meas tran settled_src31 avg iload from=255u to=260u
meas tran peak_src31 max iload from=240u to=262u
echo "settled_ua = $&settled_snk1"
echo "settled_ua = $&settled_src1"
echo "settled_ua = $&settled_snk18"
echo "settled_ua = $&settled_src18"
echo "settled_ua = $&settled_snk31"
echo "settled_ua = $&settled_src31"
let excess_snk1 = settled_snk1 - peak_snk1
let excess_src1 = peak_src1 - settled_src1
let excess_snk18 = settled_snk18 - peak_snk18
let excess_src18 = peak_src18 - settled_src18
let excess_snk31 = settled_snk31 - peak_snk31
let excess_src31 = peak_src31 - settled_src31
echo "peak_excess_ua = $&excess_snk1"
echo "peak_excess_ua = $&excess_src1"
echo "peak_excess_ua = $&excess_snk18"
echo "peak_excess_ua = $&excess_src18"
echo "peak_excess_ua = $&excess_snk31"
echo "peak_excess_ua = $&excess_src31"
write pulse.raw iload
.endc
.end
