.subckt source_array ELEC OUTD REPD VG VC VCU VCD ACTIVE D0 D1 D2 D3 D4 VDD GND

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

* gate-line reservoir, 3.7 pF; it takes the charge of the deselected gates when they rejoin the
* line after a pulse, so the reference has settled again before the next one
xreservoir0 VG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 VG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate sequencing: every bit gate rests on VG while the array is idle, so a pulse start moves
* no charge onto the gate line; each bit's pass and supply switches break before they make
* select and deselect both come from the fast-rising bit line; the complement falls slowly and
* would glitch a selected gate at the pulse start
* logic devices, series pfets at four times the nfet width; switches settle a bit's gates in about
* 100 ns

* bit 0
xdeselect_pa0 deselect_mid0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb0 deselect0 idle deselect_mid0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na0 deselect0 D0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb0 deselect0 idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p0 select0 deselect0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n0 select0 deselect0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_b_pa0 pass_b0 select0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_pb0 pass_b0 supply_b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_na0 pass_b0 select0 pass_mid0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_nb0 pass_mid0 supply_b0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_p0 pass0 pass_b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n0 pass0 pass_b0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p0 pass_late_b0 pass0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n0 pass_late_b0 pass0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsupply_b_pa0 supply_b0 deselect0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_pb0 supply_b0 pass_late_b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_na0 supply_b0 deselect0 supply_mid0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_nb0 supply_mid0 pass_late_b0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_n0 VG pass0 g0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p0 VG pass_b0 g0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_supply0 g0 supply_b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* bit 1
xdeselect_pa1 deselect_mid1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb1 deselect1 idle deselect_mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na1 deselect1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb1 deselect1 idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p1 select1 deselect1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n1 select1 deselect1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_b_pa1 pass_b1 select1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_pb1 pass_b1 supply_b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_na1 pass_b1 select1 pass_mid1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_nb1 pass_mid1 supply_b1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_p1 pass1 pass_b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n1 pass1 pass_b1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p1 pass_late_b1 pass1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n1 pass_late_b1 pass1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsupply_b_pa1 supply_b1 deselect1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_pb1 supply_b1 pass_late_b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_na1 supply_b1 deselect1 supply_mid1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_nb1 supply_mid1 pass_late_b1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_n1 VG pass1 g1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p1 VG pass_b1 g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_supply1 g1 supply_b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* bit 2
xdeselect_pa2 deselect_mid2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb2 deselect2 idle deselect_mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na2 deselect2 D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb2 deselect2 idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p2 select2 deselect2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n2 select2 deselect2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_b_pa2 pass_b2 select2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_pb2 pass_b2 supply_b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_na2 pass_b2 select2 pass_mid2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_nb2 pass_mid2 supply_b2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_p2 pass2 pass_b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n2 pass2 pass_b2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p2 pass_late_b2 pass2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n2 pass_late_b2 pass2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsupply_b_pa2 supply_b2 deselect2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_pb2 supply_b2 pass_late_b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_na2 supply_b2 deselect2 supply_mid2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_nb2 supply_mid2 pass_late_b2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_n2 VG pass2 g2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p2 VG pass_b2 g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_supply2 g2 supply_b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* bit 3; the 8 and 16 unit bits get switches of twice the width for their gate load
xdeselect_pa3 deselect_mid3 D3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb3 deselect3 idle deselect_mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na3 deselect3 D3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb3 deselect3 idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p3 select3 deselect3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n3 select3 deselect3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_b_pa3 pass_b3 select3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_pb3 pass_b3 supply_b3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_na3 pass_b3 select3 pass_mid3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_nb3 pass_mid3 supply_b3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_p3 pass3 pass_b3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n3 pass3 pass_b3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p3 pass_late_b3 pass3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n3 pass_late_b3 pass3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsupply_b_pa3 supply_b3 deselect3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_pb3 supply_b3 pass_late_b3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_na3 supply_b3 deselect3 supply_mid3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_nb3 supply_mid3 pass_late_b3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_n3 VG pass3 g3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_p3 VG pass_b3 g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xswitch_supply3 g3 supply_b3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* bit 4
xdeselect_pa4 deselect_mid4 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb4 deselect4 idle deselect_mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na4 deselect4 D4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb4 deselect4 idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p4 select4 deselect4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n4 select4 deselect4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_b_pa4 pass_b4 select4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_pb4 pass_b4 supply_b4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_na4 pass_b4 select4 pass_mid4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_b_nb4 pass_mid4 supply_b4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_p4 pass4 pass_b4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n4 pass4 pass_b4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p4 pass_late_b4 pass4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n4 pass_late_b4 pass4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsupply_b_pa4 supply_b4 deselect4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_pb4 supply_b4 pass_late_b4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_na4 supply_b4 deselect4 supply_mid4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsupply_b_nb4 supply_mid4 pass_late_b4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_n4 VG pass4 g4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_p4 VG pass_b4 g4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xswitch_supply4 g4 supply_b4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* idle flag: nor of the bit lines, logic devices with the series pfets widened
xidle_p0 idle_1 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p1 idle_2 D1 idle_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p2 idle_3 D2 idle_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p3 idle_4 D3 idle_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_p4 idle D4 idle_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xidle_n0 idle D0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n1 idle D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n2 idle D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n3 idle D3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidle_n4 idle D4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* active flag for the servo
xactive_p ACTIVE idle VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xactive_n ACTIVE idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* common drain held at vdd while idle, so no node of the idle driver floats
xidle_hold OUTD ACTIVE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* cascode, 620 uA at vsg near 1.2 V so that 0.3 V vsd still holds
xcascode split VC OUTD OUTD sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=300.0 as=300.0 pd=1001.2 ps=1001.2

* upper cascode, gate at ground while running, an estimated 45 mV at 620 uA and 0.4 V drop at ss;
* off while idle, so the lower cascode can rest near its threshold without leaking into the electrode
xcascode_upper ELEC VCU split split sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=300.0 as=300.0 pd=1001.2 ps=1001.2

* dummy upper cascode, sized as the upper one; it carries the code's current with the loop closed
* until ELEC is enabled, so split and the lower cascode sit at their pulse operating point either way
xcascode_dummy GND VCD split split sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=300.0 as=300.0 pd=1001.2 ps=1001.2

.ends source_array
