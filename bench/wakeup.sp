minstim wake-up from power-down to full scale into the electrode load, sink then source, after a supply ramp

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/minstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies ramp up in 10 us
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vdigital vdig_src 0 pwl(0 0 10u {vdig})
rdigital vdig_src vdig 1
xibias ibias vdd ibias_source

* control lines at vdig through 1 kOhm, 5 ns edges; each code line also drives its ELEC enable, so the
* enable is present at pd release and the electrode waits for the driver's own ready signal
* the sink gets RET at VDD and code 31 at 25 us and wakes at 30 us, all restored at 76 us
* the source gets code 31 at 116 us with RET grounded and wakes at 126 us, after 50 us in power-down,
* all restored at 172 us; each wake is followed for 46 us, the window of the settled current
vpd pd_src 0 pwl(0 0 10u {vdig} 30u {vdig} 30.005u 0 76u 0 76.005u {vdig} 126u {vdig} 126.005u 0 172u 0 172.005u {vdig})
rpd pd_src pd 1k
vsink sink_src 0 pwl(0 0 25u 0 25.005u {vdig} 76u {vdig} 76.005u 0)
rsink sink_src sink 1k
vsource source_src 0 pwl(0 0 116u 0 116.005u {vdig} 172u {vdig} 172.005u 0)
rsource source_src source 1k
vret_vdd ret_vdd_src 0 pwl(0 0 25u 0 25.005u {vdig} 76u {vdig} 76.005u 0)
rret_vdd ret_vdd_src ret_vdd 1k
vret_gnd ret_gnd_src 0 pwl(0 0 10u {vdig} 25u {vdig} 25.005u 0 76u 0 76.005u {vdig})
rret_gnd ret_gnd_src ret_gnd 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd sink sink sink sink sink source source source source source sink source ret_vdd ret_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
rhi hi 0 1meg
rlo lo 0 1meg

* electrode load, empty at the start
vload elec elec_load 0
rseries elec_load cap_top 2k
cdouble cap_top ret 500n
.ic v(cap_top)=0 v(ret)=0

.control
set filetype=ascii
save time i(vload) v(elec) v(ret) v(cap_top)
* ngspice's default tolerance for this long run; at ss_2v5_0c the wake-up moved by 5 ns from the
* sign-off's 1e-4 (design failures log, Simulation time)
option reltol=1e-3
* steps of up to 40 ns; against 20 ns the wake-up moved by 2 to 16 ns and the sink peak at ff_4v6_70c
* read 2.7% low
tran 0.02u 173u 0 40n
write wakeup.raw i(vload) v(elec) v(ret) v(cap_top)
.endc
.end
