minstim quiescent current, active and idle then powered down, after a supply ramp

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/minstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies ramp up in 10 us, each through a sense source
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd_sense 1
vsense_vdd vdd_sense vdd 0
vdigital vdig_src 0 pwl(0 0 10u {vdig})
rdigital vdig_src vdig_sense 1
vsense_vdig vdig_sense vdig 0
xibias ibias_bench vdd_src ibias_source
vsense_ibias ibias_bench ibias 0

* active from 30 us to 110 us with zero codes, the readout and strobe cycling at the clock rate
vpd pd_src 0 pwl(0 0 10u {vdig} 30u {vdig} 30.005u 0 110u 0 110.005u {vdig})
rpd pd_src pd 1k
vtie_gnd tie_gnd_src 0 pwl(0 0 10u {vdig})
rtie_gnd tie_gnd_src tie_gnd 1k
* the cycling stops at 110 us, as the controller holds these lines low in power-down
vactive active 0 pwl(0 1 110u 1 110.005u 0)
vrst rst_clock 0 pulse(0 {vdig} 30u 5n 5n 9.995u 20u)
brst rst_src 0 v = v(rst_clock) * v(active)
rrst rst_src rst 1k
vconn conn_clock 0 pulse(0 {vdig} 40u 5n 5n 9.995u 20u)
bconn conn_src 0 v = v(conn_clock) * v(active)
rconn conn_src conn 1k
vstrobe strobe_clock 0 pulse(0 {vdig} 45u 5n 5n 4.995u 10u)
bstrobe strobe_src 0 v = v(strobe_clock) * v(active)
rstrobe strobe_src strobe 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet tie_gnd rst conn strobe hi lo vdig vdd 0 minstim
rhi hi 0 1meg
rlo lo 0 1meg

* electrode load
rseries elec cap_top 2k
cdouble cap_top ret 500n

.control
set filetype=ascii
save time i(vsense_vdd) i(vsense_vdig) i(vsense_ibias)
* ngspice's default tolerance for this long run; at tt_3v3_27c the active current moved by 0.05%
* from the sign-off's 1e-4 (design failures log, Simulation time)
option reltol=1e-3
tran 0.02u 200u 0 50n
write iq.raw i(vsense_vdd) i(vsense_vdig) i(vsense_ibias)
.endc
.end
