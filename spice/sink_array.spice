.subckt sink_array ELEC OUTD REPD VG VC IDLE D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDD GND

* 20 uA at 100 mV vds and vgs near 1.45 V, 0.16% sigma at 75 um2
xreplica REPD VG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* bit 0, 1 unit
xb0_0 OUTD g0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* bit 1, 2 units
xb1_0 OUTD g1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb1_1 OUTD g1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* bit 2, 4 units
xb2_0 OUTD g2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb2_1 OUTD g2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb2_2 OUTD g2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb2_3 OUTD g2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* bit 3, 8 units
xb3_0 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_1 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_2 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_3 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_4 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_5 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_6 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb3_7 OUTD g3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* bit 4, 16 units
xb4_0 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_1 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_2 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_3 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_4 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_5 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_6 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_7 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_8 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_9 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_10 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_11 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_12 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_13 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_14 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xb4_15 OUTD g4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* edge dummies, unit size so the array edge matches its inside
xdummy0 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2
xdummy1 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 ad=9.0 as=9.0 pd=31.2 ps=31.2

* gate-line reservoir, 3.7 pF; a larger one cut the droop at pulse start further but slowed wake-up
xreservoir0 VG GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 VG GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate switches, sized to settle each bit's gates in about 100 ns; the 8 and 16 unit bits get twice the width
xon_n0 VG D0 g0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p0 VG D0B g0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff0 g0 D0B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_n1 VG D1 g1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p1 VG D1B g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff1 g1 D1B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_n2 VG D2 g2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_p2 VG D2B g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xoff2 g2 D2B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xon_n3 VG D3 g3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_p3 VG D3B g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xoff3 g3 D3B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_n4 VG D4 g4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xon_p4 VG D4B g4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xoff4 g4 D4B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* idle flag for the servo: nor of the bit lines, logic devices with the series pfets widened
xidle_p0 idle_1 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p1 idle_2 D1 idle_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p2 idle_3 D2 idle_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p3 idle_4 D3 idle_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p4 IDLE D4 idle_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_n0 IDLE D0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n1 IDLE D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n2 IDLE D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n3 IDLE D3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n4 IDLE D4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* common drain held at ground while idle, so no node of the idle driver floats
xidle_hold OUTD IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* cascode, 620 uA at vgs near 1.05 V so that 0.3 V vds still holds
xcascode ELEC VC OUTD GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=120.0 as=120.0 pd=401.2 ps=401.2

* common drain strap, wire estimate
cwire_outd OUTD GND 0.3p
.ends sink_array
