.subckt servo_amp_sink INP INN OUT VCU VCD HOLD EN PD PDB IB VDD GND

* bias, 2.5 uA in, long devices for mirror accuracy
xbias_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xbias_mirror pbias IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2

* tail, 10 uA; the current sets the load mirror pole near 6 MHz
xtail tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=24 as=24 pd=81.2 ps=81.2

* input pair, 0.2 mV sigma each at 3600 um2; body at vdd lifts vsg for load headroom
xin_n n1 INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=300 l=12 ad=180 as=180 pd=601.2 ps=601.2
xin_p n2 INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=300 l=12 ad=180 as=180 pd=601.2 ps=601.2

* loads, weak inversion to keep vgs near 1 V, 800 um2 so they add about 0.15 mV
xload_n n1 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
xload_p n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2

* second stage, twice the width at twice the current, so the load's density and no systematic offset
xstage2 OUT n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
* 10 uA source
xsource2 OUT pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=24 as=24 pd=81.2 ps=81.2

* miller compensation, 7.2 pF for about 3 MHz open-loop ugb
xcomp_a OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_b OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_d OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* nulling resistor, above 1/gm2 so the zero sits in the left half plane
xrz zero n2 GND sky130_fd_pr__res_high_po w=1 l=60

* hold mode, while the sink is idle or while the replica drain is still high at wake-up: the second
* stage is diode-connected onto a hold level near the cascode's threshold, with n2 at its operating
* level, and the upper cascode is off to keep the electrode isolated. The release then starts a short
* slew from a linear state instead of recovering from a rail.
* replica drain above about 0.8 V means the reference loop has not settled; strong nfet, weak pfet
xready_p ready INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xready_n ready INP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xready_inv_p ready_b ready VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xready_inv_n ready_b ready GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* start = nor(HOLD, ready_b), series pfets at four times the nfet width
xstart_pa start_mid HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xstart_pb start ready_b start_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xstart_na start HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xstart_nb start ready_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xstart_inv_p start_b start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xstart_inv_n start_b start GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* upper cascode gate driver, 30 uA on and 2.5 uA off. Both upper cascode gates turn on fast and off
* slowly, so at either edge the path that takes the current is fully on before the other lets go,
* and the split node stays near its level (make before break). With equal rates the gates crossed
* near 0.7 VDD, split fell by 0.7 V and its recharge overshot the electrode by 64 uA at code 31.
* The limits are short, small devices: a w = 120 um, l = 10 um limit kicked pbias through its
* gate-drain capacitance at every edge and moved the servo's output by 57 mV.
xupper_limit upper_mid pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=7.2 as=7.2 pd=25.2 ps=25.2
xupper_p VCU connect_b upper_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_n VCU connect_b upper_low GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_sink upper_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xupper_c VCU GND sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* settle detector: a 1:1.5 pair in weak inversion on 1 uA with a mirror load, so it trips once the
* common drain has come within about 15 mV of the replica drain, over six sigma of its own offset.
* It stays biased while idle, because a tail switched on with the code glitched its output and set
* the flag at once.
xsettle_tail settle_tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsettle_outd settle_out INN settle_tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2
xsettle_repd settle_diode INP settle_tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=14.4 as=14.4 pd=49.2 ps=49.2
xsettle_load_d settle_diode settle_diode GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2
xsettle_load_o settle_out settle_diode GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2
* settled flag, held once set until the code goes, so a pulse that runs out of headroom is never
* steered back and forth between the paths; 1 uA pull-up
xsettled_n settled settle_out settled_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_hold settled_mid settled_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_source settled_src pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsettled_switch settled start_b settled_src VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_reset settled start_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsettled_inv_p settled_b settled VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsettled_inv_n settled_b settled GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* electrode connect = nand(EN, settled), low active, logic devices
xconnect_pa connect_b EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_pb connect_b settled VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_na connect_b EN connect_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xconnect_nb connect_mid settled GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* dummy path while the code is present, until the electrode is connected and its cascode is on:
* dummy_b = nand(start, not(connect and upper_on)). The dummy lets go only once the upper gate is
* near the rail, because a dummy that moves first drags split along as a source follower and the
* upper cascode then drains it into the electrode. Logic devices as above; the sense inverter has
* a strong pfet and a weak nfet, so it reads the gate as on only within about 1 V of vdd.
xupper_on_p upper_on_b VCU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_on_n upper_on_b VCU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xhandover_pa handover_mid connect_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xhandover_pb handover upper_on_b handover_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xhandover_na handover connect_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xhandover_nb handover upper_on_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xhandover_inv_p handover_b handover VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhandover_inv_n handover_b handover GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdummy_req_pa dummy_b start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_pb dummy_b handover_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_na dummy_b start dummy_req_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdummy_req_nb dummy_req_mid handover_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* dummy gate driver, as the upper one
xdummy_limit dummy_high pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=7.2 as=7.2 pd=25.2 ps=25.2
xdummy_p VCD dummy_b dummy_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdummy_n VCD dummy_b dummy_low GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdummy_sink dummy_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdummy_c VCD GND sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* loop release about 0.25 us after start, 2.5 uA into 0.75 pF up to a skewed inverter's threshold,
* once the dummy cascode gate has ramped, so the loop never winds up against a split node that has
* no headroom yet
xlate_limit late_mid pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2
xlate_p release start_b late_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_n release start_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_c release GND sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xlate_inv_p loop_off release VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_n loop_off release GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* second stage diode switch
xhold_diode n2 loop_off OUT GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* hold level: half the cascode's width at the same length; with about 10 uA the held gate sits
* 0.2 V below the cascode's operating level at code 1 at tt
xhold_level_switch OUT loop_off hold_level GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhold_level hold_level hold_level GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pbias pbias PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_upper VCU PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_dummy VCD PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends servo_amp_sink
