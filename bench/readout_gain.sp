readout gain of the extracted leaf, with its control lines through level shifters and the window comparators as load

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ls_up.spice
.include $ROOT/spice/latch_comp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vdigital vdig_src 0 {vdig}
rdigital vdig_src vdig 1
xibias ibias vdd ibias_source

* control lines at vdig through 1 kOhm with 5 ns edges, in the controller's 10 us cycles
* wake at 10 us and reset, then four reads of one reset, one connect and one decide cycle
vpd pd_src 0 pwl(0 {vdig} 10u {vdig} 10.005u 0)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vdig} 40u {vdig} 40.005u 0
+ 60u 0 60.005u {vdig} 70u {vdig} 70.005u 0
+ 90u 0 90.005u {vdig} 100u {vdig} 100.005u 0
+ 120u 0 120.005u {vdig} 130u {vdig} 130.005u 0)
rrst rst_src rst 1k
vconn conn_src 0 pwl(0 0 40u 0 40.005u {vdig} 60u {vdig} 60.005u 0
+ 70u 0 70.005u {vdig} 90u {vdig} 90.005u 0
+ 100u 0 100.005u {vdig} 120u {vdig} 120.005u 0
+ 130u 0 130.005u {vdig} 150u {vdig} 150.005u 0)
rconn conn_src conn 1k
vstrobe strobe_src 0 pwl(0 0 50u 0 50.005u {vdig} 60u {vdig} 60.005u 0
+ 80u 0 80.005u {vdig} 90u {vdig} 90.005u 0
+ 110u 0 110.005u {vdig} 120u {vdig} 120.005u 0
+ 140u 0 140.005u {vdig} 150u {vdig} 150.005u 0)
rstrobe strobe_src strobe 1k

* logic inputs as in the channel top
xin_pd pd 0 0 vdig vdig en_dig sky130_fd_sc_hd__inv_1
xin_rst rst 0 0 vdig vdig rst_dig sky130_fd_sc_hd__buf_1
xin_conn conn 0 0 vdig vdig conn_dig sky130_fd_sc_hd__buf_1
xin_strobe strobe 0 0 vdig vdig strobe_dig sky130_fd_sc_hd__buf_1
xls_pd en_dig pdb_hv pd_hv vdig vdd 0 ls_up
xls_rst rst_dig rst_hv rst_hv_b vdig vdd 0 ls_up
xls_conn conn_dig conn_hv conn_hv_b vdig vdd 0 ls_up
xls_strobe strobe_dig strobe_hv strobe_hv_b vdig vdd 0 ls_up

xbias ibias repd_snk repd_src vref_snk vref_src vcm vth_hi vth_lo ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src ib_rdo ib_cmp_hi ib_cmp_lo ib_ret pd_hv pdb_hv vdd 0 bias

* the driver amplifiers' bias lines end in diodes like their own tails
xload_servo_snk ib_servo_snk ib_servo_snk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_ref_snk ib_ref_snk ib_ref_snk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_servo_src ib_servo_src ib_servo_src 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_ref_src ib_ref_src ib_ref_src 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2

* electrode capacitor voltage behind the 2 kOhm series resistance, RET grounded:
* +50, -50, +250 and -250 mV, each set during a reset
velectrode cap_top 0 ac 1 pwl(0 0.05 61u 0.05 61.1u -0.05 91u -0.05 91.1u 0.25 121u 0.25 121.1u -0.25)
rseries cap_top elec 2k
cwire_elec elec 0 0.5p

xreadout elec vro vcm conn_hv conn_hv_b rst_hv rst_hv_b pd_hv pdb_hv ib_rdo vdd 0 readout
cwire_vro vro 0 0.1p
xcmp_hi vro vth_hi strobe_hv hi_hv pd_hv pdb_hv ib_cmp_hi vdd 0 latch_comp
xcmp_lo vth_lo vro strobe_hv lo_hv pd_hv pdb_hv ib_cmp_lo vdd 0 latch_comp

* the sense and feedback nodes float in the connect phase, so these inductors give them their
* reset voltages at the operating point, and they are open at loop frequencies and over the transient
lsense xreadout.sense vcm 1e12
lfeedback xreadout.feedback vro 1e12

.control
set filetype=ascii
save time v(vro) v(vcm) v(elec) v(conn)
tran 0.01u 150u 0 20n
write readout.raw v(vro) v(vcm) v(elec) v(conn)
.endc
.end
