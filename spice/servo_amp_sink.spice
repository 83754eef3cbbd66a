.subckt servo_amp_sink INP INN OUT VCU HOLD PD PDB IB VDD GND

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
* upper cascode gate driver; 10 uA each way into 0.4 pF ramps the gate at about 20 V/us, so the split
* node charges from the electrode at about 30 uA instead of in one step, and the gate's fall at the
* pulse end couples no spike into the electrode
xupper_limit upper_mid pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=24 as=24 pd=81.2 ps=81.2
xupper_p VCU start_b upper_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_n VCU start_b upper_low GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xupper_sink upper_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xupper_c VCU GND sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* loop release about 0.25 us after start, 2.5 uA into 0.75 pF up to a skewed inverter's threshold,
* once RET and the upper cascode gate have ramped, so the loop never winds up against an electrode
* that has no headroom yet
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
xpd_out OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends servo_amp_sink
