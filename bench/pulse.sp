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
* pulses of 20 us at ELEC every 35 us from 30 us: sink 1, source 1, sink 18, source 18, sink 31,
* source 31. Each code and RET arrive 5 us before the enable and leave 5 us after it, as the
* controller presents them, and the peak is searched from the code edge to 2 us after the pulse end
vpd pd_src 0 pwl(0 {high} 20u {high} 20.005u 0)
vsnk0 snk0_src 0 pwl(0 0 25u 0 25.005u {high} 55u {high} 55.005u 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vsnk1 snk1_src 0 pwl(0 0 95u 0 95.005u {high} 125u {high} 125.005u 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vsnk2 snk2_src 0 pwl(0 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vsnk3 snk3_src 0 pwl(0 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vsnk4 snk4_src 0 pwl(0 0 95u 0 95.005u {high} 125u {high} 125.005u 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vsrc0 src0_src 0 pwl(0 0 60u 0 60.005u {high} 90u {high} 90.005u 0 200u 0 200.005u {high} 230u {high} 230.005u 0)
vsrc1 src1_src 0 pwl(0 0 130u 0 130.005u {high} 160u {high} 160.005u 0 200u 0 200.005u {high} 230u {high} 230.005u 0)
vsrc2 src2_src 0 pwl(0 0 200u 0 200.005u {high} 230u {high} 230.005u 0)
vsrc3 src3_src 0 pwl(0 0 200u 0 200.005u {high} 230u {high} 230.005u 0)
vsrc4 src4_src 0 pwl(0 0 130u 0 130.005u {high} 160u {high} 160.005u 0 200u 0 200.005u {high} 230u {high} 230.005u 0)
vsnk_en snk_en_src 0 pwl(0 0 30u 0 30.005u {high} 50u {high} 50.005u 0 100u 0 100.005u {high} 120u {high} 120.005u 0 170u 0 170.005u {high} 190u {high} 190.005u 0)
vsrc_en src_en_src 0 pwl(0 0 65u 0 65.005u {high} 85u {high} 85.005u 0 135u 0 135.005u {high} 155u {high} 155.005u 0 205u 0 205.005u {high} 225u {high} 225.005u 0)
vtie_vdd tie_vdd_src 0 pwl(0 0 25u 0 25.005u {high} 55u {high} 55.005u 0 95u 0 95.005u {high} 125u {high} 125.005u 0 165u 0 165.005u {high} 195u {high} 195.005u 0)
vtie_gnd tie_gnd_src 0 pwl(0 {high} 25u {high} 25.005u 0 55u 0 55.005u {high} 95u {high} 95.005u 0 125u 0 125.005u {high} 165u {high} 165.005u 0 195u 0 195.005u {high})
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
rsnk_en snk_en_src snk_en 1k
rsrc_en src_en_src src_en 1k
rtie_vdd tie_vdd_src tie_vdd 1k
rtie_gnd tie_gnd_src tie_gnd 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd snk0 snk1 snk2 snk3 snk4 src0 src1 src2 src3 src4 snk_en src_en tie_vdd tie_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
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
* ngspice's default tolerance for this long run, with steps of at most 20 ns against the peaks of about
* 1 us; at tt_3v3_27c each peak moved by at most 1.0% (3.4 uA) from the sign-off's 1e-4 at 10 ns
* (design failures log, Simulation time)
option reltol=1e-3
tran 0.02u 228u 0 20n

* sink pulses draw current out of the load, so their peak is the minimum
let iload = i(vload) * 1e6
meas tran settled_snk1 avg iload from=45u to=50u
meas tran peak_snk1 min iload from=25u to=52u
meas tran settled_src1 avg iload from=80u to=85u
meas tran peak_src1 max iload from=60u to=87u
meas tran settled_snk18 avg iload from=115u to=120u
meas tran peak_snk18 min iload from=95u to=122u
meas tran settled_src18 avg iload from=150u to=155u
meas tran peak_src18 max iload from=130u to=157u
meas tran settled_snk31 avg iload from=185u to=190u
meas tran peak_snk31 min iload from=165u to=192u
meas tran settled_src31 avg iload from=220u to=225u
meas tran peak_src31 max iload from=200u to=227u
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
