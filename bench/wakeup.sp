minstim wake-up from power-down to full scale, sink then source, after a supply ramp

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

* power-down released at 50 us with sink code 31, again at 150 us with source code 31
vpd pd_src 0 pwl(0 0 10u {vdig} 50u {vdig} 50.005u 0 100u 0 100.005u {vdig} 150u {vdig} 150.005u 0)
rpd pd_src pd 1k
vsink sink_src 0 pwl(0 0 50u 0 50.005u {vdig} 100u {vdig} 100.005u 0)
rsink sink_src sink 1k
vsource source_src 0 pwl(0 0 150u 0 150.005u {vdig})
rsource source_src source 1k
vtie_vdd tie_vdd_src 0 pwl(0 0 50u 0 50.005u {vdig} 100u {vdig} 100.005u 0)
rtie_vdd tie_vdd_src tie_vdd 1k
vtie_gnd tie_gnd_src 0 pwl(0 0 10u {vdig} 50u {vdig} 50.005u 0 100u 0 100.005u {vdig})
rtie_gnd tie_gnd_src tie_gnd 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd sink sink sink sink sink source source source source source tie_vdd tie_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
rhi hi 0 1meg
rlo lo 0 1meg

* electrode held 1 V from the active rail
velec elec 0 pwl(0 0 10u 1.0 120u 1.0 120.1u {vdd - 1.0})
rret ret 0 100k

.control
set filetype=ascii
save time i(velec)
tran 0.02u 200u 0 20n
write wakeup.raw i(velec)
.endc
.end
