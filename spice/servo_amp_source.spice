.subckt servo_amp_source INP INN OUT VCU VCD RUN EN PD PDB IB VDD GND

* bias, 2.5 uA in, long devices for mirror accuracy
xbias_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
* pfet copy for the upper cascode gate driver
xbias_mirror pbias IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2

* tail, 10 uA; the current sets the load mirror pole near 6 MHz
xtail tail IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* input pair, 0.18 mV sigma each at 2000 um2, long and narrow so that its vgs, with body effect,
* leaves 0.17 V across it at sf, 2.5 V, 0 C; at w = 200 um, l = 10 um it had 30 mV there
xin_n n1 INN tail GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=60 as=60 pd=201.2 ps=201.2
xin_p n2 INP tail GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=60 as=60 pd=201.2 ps=201.2

* loads, short and wide in weak inversion so vsg stays near the threshold; 960 um2 trades 0.4 mV
* sigma against the mirror pole
xload_n n1 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=6 ad=96 as=96 pd=321.2 ps=321.2
xload_p n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=6 ad=96 as=96 pd=321.2 ps=321.2

* second stage, twice the width at twice the current, so the load's density and no systematic offset
xstage2 OUT n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=6 ad=192 as=192 pd=641.2 ps=641.2
* 10 uA sink
xsink2 OUT IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* miller compensation, 7.2 pF for about 3 MHz open-loop ugb
xcomp_a OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_b OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_d OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* nulling resistor, above 1/gm2 so the zero sits in the left half plane
xrz zero n2 GND sky130_fd_pr__res_high_po w=1 l=60

* hold mode, while the source is idle or while the replica drain is still low at wake-up: the second
* stage is diode-connected onto a hold level and the upper cascode is off, as on the sink side
* replica drain below about vdd - 0.8 V means the reference loop has not settled; strong pfet, weak nfet
xready_p unready INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xready_n unready INP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xready_inv_p ready unready VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xready_inv_n ready unready GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* start_b = nand(RUN, ready)
xstart_pa start_b RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_pb start_b ready VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_na start_b RUN start_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_nb start_mid ready GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_inv_p start start_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_inv_n start start_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* upper cascode gate driver, 30 uA on and 2.5 uA off, so either edge makes before it breaks, with
* small limits that leave the tail's bias undisturbed, as on the sink side
xupper_source upper_high pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xupper_p VCU connect upper_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xupper_n VCU connect upper_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_limit upper_mid IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2
xupper_c VCU VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* settle detector, the mirror image of the sink side's, with wide loads in weak inversion: their
* source-gate voltage stays about 0.2 V under the pair's gate-source voltage, which keeps the pair
* in saturation with its gates 0.1 V under VDD at 2.5 V. With loads of w = 10 um, l = 10 um the
* pair sat in triode at sf, 2.5 V, 0 C and the flag never set.
xsettle_tail settle_tail IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettle_outd settle_out INN settle_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2
xsettle_repd settle_diode INP settle_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=14.4 as=14.4 pd=49.2 ps=49.2
xsettle_load_d settle_diode settle_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
xsettle_load_o settle_out settle_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
* settled flag, held until the code goes; 1 uA pull-down
xsettled_p settled_b settle_out settled_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsettled_hold settled_mid settled VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsettled_sink settled_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_switch settled_b start settled_low GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsettled_reset settled_b start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_inv_p settled settled_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_inv_n settled settled_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* electrode connect = and(EN, settled)
xconnect_pa connect_b EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_pb connect_b settled VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_na connect_b EN connect_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_nb connect_mid settled GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_inv_p connect connect_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_inv_n connect connect_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* dummy path while the code is present, until the electrode is connected and its cascode is on:
* dummy = not nand(start, nand(connect, upper_on)), as on the sink side; the sense inverter has a
* weak pfet and a strong nfet, so it reads the gate as on only within about 1 V of ground
xupper_on_p upper_on VCU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xupper_on_n upper_on VCU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xhandover_pa handover_b connect VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhandover_pb handover_b upper_on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhandover_na handover_b connect handover_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhandover_nb handover_mid upper_on GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_pa dummy_b start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_pb dummy_b handover_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_na dummy_b start dummy_req_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_nb dummy_req_mid handover_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_inv_p dummy dummy_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_inv_n dummy dummy_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* dummy gate driver, as the upper one
xdummy_limit dummy_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2
xdummy_n VCD dummy dummy_low GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdummy_p VCD dummy dummy_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xdummy_source dummy_high pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_c VCD VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* loop release about 0.06 us after start, 2.5 uA into 0.15 pF down to a skewed inverter's threshold,
* once the dummy cascode gate has ramped and the deselected gates have settled
xlate_p release_b start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_n release_b start late_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_limit late_mid IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xlate_c release_b GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xlate_inv_p loop_on release_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xlate_inv_n loop_on release_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
* second stage diode switch
xhold_diode n2 loop_on OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* hold level: a fifth of the cascode's width at the same length, so with about 10 uA the held gate
* sits 0.1 V below the cascode's operating level at code 1
xhold_level_switch OUT loop_on hold_level VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xhold_level hold_level hold_level VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pbias pbias PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_upper VCU PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_dummy VCD PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends servo_amp_source
