.subckt ref_amp_sink INP INN OUT PD PDB IB VDD GND

* bias, 2.5 uA in, long devices for mirror accuracy
xbias_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xbias_mirror pbias IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2

* tail, 5 uA; the reference loop then crosses at 0.3 to 0.7 MHz
xtail tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* input pair; offset here only moves the replica vds, so it is small
xin_n n1 INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xin_p n2 INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2

* loads, weak inversion for headroom under the input pair
xload_n n1 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xload_p n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2

* second stage, wide for gm against the gate line
xstage2 OUT n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 ad=120 as=120 pd=401.2 ps=401.2
* 30 uA pull-up; at 10 uA the gate line slewed for 3.5 us at wake-up and the loop overshot. Short,
* so that the bias line it hangs on charges at wake-up: at w = 120 um, l = 10 um it held 1200 um2 of
* gate on the 2.5 uA line
xsource2 OUT pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=45 l=4 ad=27 as=27 pd=91.2 ps=91.2

* miller compensation, 3 pF; 1.5 pF left 51 deg at ss
xcomp_a OUT zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp_b OUT zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* nulling resistor, above 1/gm2 so the zero sits in the left half plane
xrz zero n2 GND sky130_fd_pr__res_high_po w=1 l=30

* replica drain clamp: while the loop is off or slewing, the 20 uA reference would pull the replica
* drain to vdd, and the gate line would run past its level while the replica drags the drain and the
* servo's input gates back across the supply. The diode, sized for about 0.45 V of overdrive at
* 20 uA, held the drain at 1.19 V at ss_2v5_0c (wake-up scratch run), above the servo's ready
* threshold of 0.8 V, and is off by about 0.7 V at the 0.1 V operating drop
xclamp INP INP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=1.8 as=1.8 pd=7.2 ps=7.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pbias pbias PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends ref_amp_sink
