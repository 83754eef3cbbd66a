minstim whole channel, cathodic code 18 then anodic code 28, with balancing by sink pulses

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/minstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code_cath = 18
.param code_anod = 28
.include $ROOT/bench/include/channel_run.spice
.end
