minstim whole channel, cathodic code 28 then anodic code 18, with balancing

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/minstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code_cath = 28
.param code_anod = 18
.include $ROOT/bench/include/channel_run.spice
.end
