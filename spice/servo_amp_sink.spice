.subckt servo_amp_sink INP INN OUT HOLD PD PDB IB VDD GND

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

* cascode off while the sink is idle; with the electrode near ground the loop cannot hold
* OUTD and would leave the cascode fully on for the next pulse
xhold OUT HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pbias pbias PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends servo_amp_sink
