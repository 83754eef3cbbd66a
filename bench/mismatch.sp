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

* the servos' flags and cascode gates held through 1 kOhm at the levels they keep through a pulse,
* as in the stability deck: each operating point then took 13 s instead of 27 s at tt_3v3_27c, with
* the same currents to seven digits
vflag_high flag_high 0 {vdd}
rhold_xsink_xservo_settled xdrivers.xsink.xservo.settled flag_high 1k
rhold_xsource_xservo_settled xdrivers.xsource.xservo.settled flag_high 1k
rhold_xsink_xservo_start xdrivers.xsink.xservo.start flag_high 1k
rhold_xsink_xservo_release xdrivers.xsink.xservo.release flag_high 1k
rhold_xsink_xservo_handover xdrivers.xsink.xservo.handover flag_high 1k
rhold_xsink_xservo_dummy_b xdrivers.xsink.xservo.dummy_b flag_high 1k
rhold_xsink_vcu xdrivers.xsink.vcu flag_high 1k
rhold_xsource_xservo_start xdrivers.xsource.xservo.start flag_high 1k
rhold_xsource_xservo_loop_on xdrivers.xsource.xservo.loop_on flag_high 1k
rhold_xsource_xservo_connect xdrivers.xsource.xservo.connect flag_high 1k
rhold_xsource_vcd xdrivers.xsource.vcd flag_high 1k
rhold_xsink_xservo_settled_b xdrivers.xsink.xservo.settled_b 0 1k
rhold_xsource_xservo_settled_b xdrivers.xsource.xservo.settled_b 0 1k
rhold_xsink_xservo_start_b xdrivers.xsink.xservo.start_b 0 1k
rhold_xsink_xservo_loop_off xdrivers.xsink.xservo.loop_off 0 1k
rhold_xsink_xservo_connect_b xdrivers.xsink.xservo.connect_b 0 1k
rhold_xsink_xservo_handover_b xdrivers.xsink.xservo.handover_b 0 1k
rhold_xsink_vcd xdrivers.xsink.vcd 0 1k
rhold_xsource_xservo_start_b xdrivers.xsource.xservo.start_b 0 1k
rhold_xsource_xservo_release_b xdrivers.xsource.xservo.release_b 0 1k
rhold_xsource_xservo_connect_b xdrivers.xsource.xservo.connect_b 0 1k
rhold_xsource_xservo_handover_b xdrivers.xsource.xservo.handover_b 0 1k
rhold_xsource_xservo_dummy xdrivers.xsource.xservo.dummy 0 1k
rhold_xsource_vcu xdrivers.xsource.vcu 0 1k

.control
set filetype=ascii
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write mismatch.raw isnk isrc
.endc
.end
