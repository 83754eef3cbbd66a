.subckt ref_amp_source INP INN OUT PD PDB IB VDD GND

* bias, 2.5 uA in, long devices for mirror accuracy
xbias_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2

* tail, 5 uA; the reference loop then crosses at 0.3 to 0.7 MHz
xtail tail IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2

* input pair; offset here only moves the replica vsd
xin_n n1 INN tail GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xin_p n2 INP tail GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2

* loads, weak inversion
xload_n n1 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xload_p n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2

* second stage, wide for gm against the gate line
xstage2 OUT n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
* 30 uA pull-down; at 10 uA the gate line slewed for 3.5 us at wake-up and the loop overshot. Short,
* so that the bias line it hangs on charges at wake-up: at w = 60 um, l = 10 um it held 750 um2 of
* gate on the 2.5 uA line, which then took 0.6 us to come up
xsink2 OUT IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=23 l=4 ad=13.8 as=13.8 pd=47.2 ps=47.2

* miller compensation, 3 pF, because the 10 pF gate line puts the output pole near 4.5 MHz
xcomp_a OUT zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp_b OUT zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* nulling resistor, above 1/gm2 so the zero sits in the left half plane
xrz zero n2 GND sky130_fd_pr__res_high_po w=1 l=30

* replica drain clamp: while the loop is off or slewing, the 20 uA reference would pull the replica
* drain to ground, and the gate line would run past its level while the replica drags the drain and
* the servo's input gates back across the supply. The diode, sized for about 0.4 V of overdrive at
* 20 uA, held the drain 1.37 V below vdd at ss_2v5_0c (wake-up scratch run), below the servo's ready
* threshold of vdd - 0.8 V, and is off by about 0.9 V at the 0.1 V operating drop
xclamp INP INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* power-down, small switches that only hold nodes at a rail
xpd_bias IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_out OUT PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends ref_amp_source
