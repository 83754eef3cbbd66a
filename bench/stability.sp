minstim loop stability of both drivers at codes 31 and 1, and of the readout

.include $ROOT/bench/include/ibias_source.spice

vdd vdd 0 {vdd}
xibias ibias vdd ibias_source

vpd pd_in 0 0
rpd pd_in pd 1k
vpdb pdb_in 0 {vdd}
rpdb pdb_in pdb 1k

* code lines through 1 kOhm, code 31 first
vd0 d0_in 0 {vdd}
vd1 d1_in 0 {vdd}
vd2 d2_in 0 {vdd}
vd3 d3_in 0 {vdd}
vd4 d4_in 0 {vdd}
rd0 d0_in d0 1k
rd1 d1_in d1 1k
rd2 d2_in d2 1k
rd3 d3_in d3 1k
rd4 d4_in d4 1k

xbias ibias repd_snk repd_src vref_snk vref_src vcm vth_hi vth_lo ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src ib_rdo ib_cmp_hi ib_cmp_lo ib_ret pd pdb vdd 0 bias

* readout in its connect phase, loaded by the window comparators
vconn conn_in 0 {vdd}
rconn conn_in conn 1k
vquiet quiet_in 0 0
rquiet quiet_in quiet 1k
vrdo_elec rdo_source 0 dc 0 ac 0
rrdo_elec rdo_source rdo_elec 2k
xreadout rdo_elec vro vcm conn quiet quiet conn pd pdb ib_rdo vdd 0 readout
xcmp_hi vro vth_hi quiet hi pd pdb ib_cmp_hi vdd 0 latch_comp
xcmp_lo vth_lo vro quiet lo pd pdb ib_cmp_lo vdd 0 latch_comp
* the sense and feedback nodes float in the connect phase; these inductors give them
* their reset voltages at the operating point and are open at loop frequencies
lsense xreadout.sense vcm 1e12
lfeedback xreadout.feedback vro 1e12

* the drivers wired from their leaves with the ELEC enables on, and an injection source at each
* amplifier feedback input
* loops: 1 sink servo, 2 sink reference, 3 source servo, 4 source reference, 5 readout
xarray_snk elec_snk outd_snk repd_snk vg_snk vc_snk vcu_snk vcd_snk idle_snk d0 d1 d2 d3 d4 vdd 0 sink_array
vinj_servo_snk servo_in_snk outd_snk dc 0 ac 0
xservo_snk repd_snk servo_in_snk vc_snk vcu_snk vcd_snk idle_snk vdd pd pdb ib_servo_snk vdd 0 servo_amp_sink
vinj_ref_snk ref_in_snk repd_snk dc 0 ac 0
xref_snk ref_in_snk vref_snk vg_snk pd pdb ib_ref_snk vdd 0 ref_amp_sink

xarray_src elec_src outd_src repd_src vg_src vc_src vcu_src vcd_src active_src d0 d1 d2 d3 d4 vdd 0 source_array
vinj_servo_src servo_in_src outd_src dc 0 ac 0
xservo_src repd_src servo_in_src vc_src vcu_src vcd_src active_src vdd pd pdb ib_servo_src vdd 0 servo_amp_source
vinj_ref_src ref_in_src repd_src dc 0 ac 0
xref_src ref_in_src vref_src vg_src pd pdb ib_ref_src vdd 0 ref_amp_source

* electrode load of 2 kOhm + 500 nF; its dc level is held 1 V from the active rail through 1 H,
* which is open above a few Hz, because the capacitor alone leaves the operating point at the rail
rs_snk elec_snk cap_snk 2k
cdl_snk cap_snk 0 500n
lhold_snk elec_snk hold_snk 1
vhold_snk hold_snk 0 1.0
rs_src elec_src cap_src 2k
cdl_src cap_src vdd 500n
lhold_src elec_src hold_src 1
vhold_src hold_src vdd -1.0

* the servos' flags and cascode gates held through 1 kOhm at the levels they keep through a pulse.
* Their latches made the operating point a matter of luck: at ff_4v6_70c and four crossed corners
* every stepping method failed with nodesets alone, and at ss_2v5_0c the transient fallback, in which
* the 1 H holds leave the electrodes far from their levels, left loops with no unity-gain crossing.
* The nodes are logic levels that sit still through a pulse, so the holds leave the loops as they are
vflag_high flag_high 0 {vdd}
rhold_xservo_snk_settled xservo_snk.settled flag_high 1k
rhold_xservo_src_settled xservo_src.settled flag_high 1k
rhold_xservo_snk_start xservo_snk.start flag_high 1k
rhold_xservo_snk_release xservo_snk.release flag_high 1k
rhold_xservo_snk_handover xservo_snk.handover flag_high 1k
rhold_xservo_snk_dummy_b xservo_snk.dummy_b flag_high 1k
rhold_vcu_snk vcu_snk flag_high 1k
rhold_xservo_src_start xservo_src.start flag_high 1k
rhold_xservo_src_loop_on xservo_src.loop_on flag_high 1k
rhold_xservo_src_connect xservo_src.connect flag_high 1k
rhold_vcd_src vcd_src flag_high 1k
rhold_xservo_snk_settled_b xservo_snk.settled_b 0 1k
rhold_xservo_src_settled_b xservo_src.settled_b 0 1k
rhold_xservo_snk_start_b xservo_snk.start_b 0 1k
rhold_xservo_snk_loop_off xservo_snk.loop_off 0 1k
rhold_xservo_snk_connect_b xservo_snk.connect_b 0 1k
rhold_xservo_snk_handover_b xservo_snk.handover_b 0 1k
rhold_vcd_snk vcd_snk 0 1k
rhold_xservo_src_start_b xservo_src.start_b 0 1k
rhold_xservo_src_release_b xservo_src.release_b 0 1k
rhold_xservo_src_connect_b xservo_src.connect_b 0 1k
rhold_xservo_src_handover_b xservo_src.handover_b 0 1k
rhold_xservo_src_dummy xservo_src.dummy 0 1k
rhold_vcu_src vcu_src 0 1k

* dynamic gmin stepping folds near 2e-7 S, where the 1 uA pull-ups of the held flags lose to gmin; with
* a floor of 1e-10 S source stepping converges, and a node would need 10 GOhm for the floor to move
* the loop gain
.option gmin=1e-10
* the electrodes start at their held levels
.nodeset v(elec_snk)=1.0 v(cap_snk)=1.0 v(elec_src)={vdd - 1.0} v(cap_src)={vdd - 1.0}

.csparam vdd_value = {vdd}

.control
set units=degrees

* each operating point takes minutes, so the sink and source loops, which share no node but the
* supplies and the bias block, are measured in one AC run, and the readout with the servos at code 31
foreach code 31 1
  if $code = 1
    alter vd1 dc = 0
    alter vd2 dc = 0
    alter vd3 dc = 0
    alter vd4 dc = 0
  end
  foreach pair 1 2
    alter @vinj_servo_snk[acmag] = 0
    alter @vinj_ref_snk[acmag] = 0
    alter @vinj_servo_src[acmag] = 0
    alter @vinj_ref_src[acmag] = 0
    alter @vrdo_elec[acmag] = 0
    if $pair = 1
      alter @vinj_servo_snk[acmag] = 1
      alter @vinj_servo_src[acmag] = 1
      set loops = ( 1 3 )
      if $code = 31
        alter @vrdo_elec[acmag] = 1
        set loops = ( 1 3 5 )
      end
    end
    if $pair = 2
      alter @vinj_ref_snk[acmag] = 1
      alter @vinj_ref_src[acmag] = 1
      set loops = ( 2 4 )
    end
    ac dec 40 100 1e9

    * loop 5 is the readout: its loop gain is feedback over error at the amplifier inputs, driven
    * from the electrode
    foreach loop $loops
      set figure = driver_pm_deg
      if $loop = 1
        let gain = -v(outd_snk) / v(servo_in_snk)
      end
      if $loop = 2
        let gain = -v(repd_snk) / v(ref_in_snk)
      end
      if $loop = 3
        let gain = -v(outd_src) / v(servo_in_src)
      end
      if $loop = 4
        let gain = -v(repd_src) / v(ref_in_src)
      end
      if $loop = 5
        let gain = v(xreadout.feedback) / (v(xreadout.sense) - v(xreadout.feedback))
        set figure = readout_pm_deg
      end
      let magnitude = db(gain)
      let phase = cph(gain)
      meas ac crossover when magnitude = 0 fall = 1
      meas ac phase_at find phase at = crossover
      let margin = 180 + phase_at
      echo "loop $loop code $code crossover $&crossover Hz"
      echo "$figure = $&margin"
    end
  end
end
.endc
.end
