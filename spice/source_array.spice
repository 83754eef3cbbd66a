.subckt source_array ELEC OUTD REPD VG VC ACTIVE D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDD GND

* 20 uA at 100 mV vsd and vsg near 1.75 V, 0.15% sigma at 162 um2
xreplica REPD VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* bit 0, 1 unit
xb0_0 OUTD g0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* bit 1, 2 units
xb1_0 OUTD g1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb1_1 OUTD g1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* bit 2, 4 units
xb2_0 OUTD g2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb2_1 OUTD g2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb2_2 OUTD g2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb2_3 OUTD g2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* bit 3, 8 units
xb3_0 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_1 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_2 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_3 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_4 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_5 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_6 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb3_7 OUTD g3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* bit 4, 16 units
xb4_0 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_1 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_2 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_3 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_4 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_5 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_6 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_7 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_8 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_9 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_10 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_11 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_12 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_13 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_14 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xb4_15 OUTD g4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* edge dummies, unit size so the array edge matches its inside
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4.5 ad=21.6 as=21.6 pd=73.2 ps=73.2

* gate-line reservoir, 3.7 pF; a larger one cut the droop at pulse start further but slowed wake-up
xreservoir0 VG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 VG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate switches, sized to settle each bit's gates in about 100 ns; the 8 and 16 unit bits get twice the width
xon_n0 VG D0 g0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p0 VG D0B g0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff0 g0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_n1 VG D1 g1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p1 VG D1B g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff1 g1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_n2 VG D2 g2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p2 VG D2B g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff2 g2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_n3 VG D3 g3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_p3 VG D3B g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xoff3 g3 D3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xon_n4 VG D4 g4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_p4 VG D4B g4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xoff4 g4 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* active flag for the servo: nand of the complementary bit lines, logic devices
xactive_p0 ACTIVE D0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_p1 ACTIVE D1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_p2 ACTIVE D2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_p3 ACTIVE D3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_p4 ACTIVE D4B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n0 ACTIVE D0B active_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n1 active_1 D1B active_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n2 active_2 D2B active_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n3 active_3 D3B active_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n4 active_4 D4B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* common drain held at vdd while idle, so no node of the idle driver floats
xidle_hold OUTD ACTIVE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* cascode, 620 uA at vsg near 1.2 V so that 0.3 V vsd still holds
xcascode ELEC VC OUTD OUTD sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=300.0 as=300.0 pd=1001.2 ps=1001.2

* common drain strap, wire estimate
cwire_outd OUTD GND 0.3p
.ends source_array
