.subckt servo_amp_source INP INN OUT RUN PD PDB IB VDD GND

* bias, 2.5 uA in, long devices for mirror accuracy
xbias_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2

* tail, 10 uA; the current sets the load mirror pole near 6 MHz
xtail tail IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* input pair, 0.18 mV sigma each at 2000 um2; body effect raises vgs, which gives the loads headroom
xin_n n1 INN tail GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=10 ad=120 as=120 pd=401.2 ps=401.2
xin_p n2 INP tail GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=10 ad=120 as=120 pd=401.2 ps=401.2

* loads, weak inversion so vsg stays near the threshold; 960 um2 trades 0.4 mV sigma against the mirror pole
xload_n n1 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=12 ad=48 as=48 pd=161.2 ps=161.2
xload_p n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=12 ad=48 as=48 pd=161.2 ps=161.2

* second stage, twice the width at twice the current, so the load's density and no systematic offset
xstage2 OUT n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=12 ad=96 as=96 pd=321.2 ps=321.2
* 10 uA sink
xsink2 OUT IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* miller compensation, 7.2 pF for about 3 MHz open-loop ugb, as on the sink side
xcomp_a OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_b OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_d OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* nulling resistor, above 1/gm2 so the zero sits in the left half plane
xrz zero n2 GND sky130_fd_pr__res_high_po w=1 l=60

* cascode off while the source is idle
xhold OUT RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends servo_amp_source
