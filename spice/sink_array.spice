.subckt sink_array ELEC OUTD REPD VG VC VCU VCD IDLE D0 D1 D2 D3 D4 VDD GND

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

* gate-line reservoir, 3.7 pF; it takes the charge of the deselected gates when they rejoin the
* line after a pulse, so the reference has settled again before the next one
xreservoir0 VG GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 VG GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate sequencing: every bit gate rests on VG while the array is idle, so a pulse start moves
* no charge onto the gate line; each bit's pass and ground switches break before they make
* select and deselect both come from the fast-rising bit line; the complement falls slowly and
* would glitch a selected gate at the pulse start
* logic devices, series pfets at four times the nfet width; switches settle a bit's gates in about
* 100 ns

* bit 0
xdeselect_pa0 deselect_mid0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb0 deselect0 IDLE deselect_mid0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na0 deselect0 D0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb0 deselect0 IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p0 select0 deselect0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n0 select0 deselect0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_pa0 pass_mid0 deselect0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_pb0 pass0 ground0 pass_mid0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_na0 pass0 deselect0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_nb0 pass0 ground0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_inv_p0 pass_b0 pass0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n0 pass_b0 pass0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p0 pass_late0 pass_b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n0 pass_late0 pass_b0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_pa0 ground_mid0 select0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_pb0 ground0 pass_late0 ground_mid0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_na0 ground0 select0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_nb0 ground0 pass_late0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xswitch_n0 VG pass0 g0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p0 VG pass_b0 g0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_ground0 g0 ground0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* bit 1
xdeselect_pa1 deselect_mid1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb1 deselect1 IDLE deselect_mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na1 deselect1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb1 deselect1 IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p1 select1 deselect1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n1 select1 deselect1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_pa1 pass_mid1 deselect1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_pb1 pass1 ground1 pass_mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_na1 pass1 deselect1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_nb1 pass1 ground1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_inv_p1 pass_b1 pass1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n1 pass_b1 pass1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p1 pass_late1 pass_b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n1 pass_late1 pass_b1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_pa1 ground_mid1 select1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_pb1 ground1 pass_late1 ground_mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_na1 ground1 select1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_nb1 ground1 pass_late1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xswitch_n1 VG pass1 g1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p1 VG pass_b1 g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_ground1 g1 ground1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* bit 2
xdeselect_pa2 deselect_mid2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb2 deselect2 IDLE deselect_mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na2 deselect2 D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb2 deselect2 IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p2 select2 deselect2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n2 select2 deselect2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_pa2 pass_mid2 deselect2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_pb2 pass2 ground2 pass_mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_na2 pass2 deselect2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_nb2 pass2 ground2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_inv_p2 pass_b2 pass2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n2 pass_b2 pass2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p2 pass_late2 pass_b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n2 pass_late2 pass_b2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_pa2 ground_mid2 select2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_pb2 ground2 pass_late2 ground_mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_na2 ground2 select2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_nb2 ground2 pass_late2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xswitch_n2 VG pass2 g2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xswitch_p2 VG pass_b2 g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_ground2 g2 ground2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* bit 3; the 8 and 16 unit bits get switches of twice the width for their gate load
xdeselect_pa3 deselect_mid3 D3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb3 deselect3 IDLE deselect_mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na3 deselect3 D3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb3 deselect3 IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p3 select3 deselect3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n3 select3 deselect3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_pa3 pass_mid3 deselect3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_pb3 pass3 ground3 pass_mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_na3 pass3 deselect3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_nb3 pass3 ground3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_inv_p3 pass_b3 pass3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n3 pass_b3 pass3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p3 pass_late3 pass_b3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n3 pass_late3 pass_b3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_pa3 ground_mid3 select3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_pb3 ground3 pass_late3 ground_mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_na3 ground3 select3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_nb3 ground3 pass_late3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xswitch_n3 VG pass3 g3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_p3 VG pass_b3 g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xswitch_ground3 g3 ground3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* bit 4
xdeselect_pa4 deselect_mid4 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_pb4 deselect4 IDLE deselect_mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xdeselect_na4 deselect4 D4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdeselect_nb4 deselect4 IDLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xselect_p4 select4 deselect4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xselect_n4 select4 deselect4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_pa4 pass_mid4 deselect4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_pb4 pass4 ground4 pass_mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpass_na4 pass4 deselect4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_nb4 pass4 ground4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass_inv_p4 pass_b4 pass4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpass_inv_n4 pass_b4 pass4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlate_inv_p4 pass_late4 pass_b4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xlate_inv_n4 pass_late4 pass_b4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_pa4 ground_mid4 select4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_pb4 ground4 pass_late4 ground_mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xground_na4 ground4 select4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xground_nb4 ground4 pass_late4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xswitch_n4 VG pass4 g4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xswitch_p4 VG pass_b4 g4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xswitch_ground4 g4 ground4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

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
xcascode split VC OUTD GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=120.0 as=120.0 pd=401.2 ps=401.2

* upper cascode, gate at vdd while running, in triode at low drop; at 4.6 V its body effect holds the
* split near 2.7 V, so neither device sees the 3 V where impact ionisation current reaches the electrode
xcascode_upper ELEC VCU split GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=120.0 as=120.0 pd=401.2 ps=401.2

* dummy upper cascode, sized as the upper one; it carries the code's current with the loop closed
* until ELEC is enabled, so split and the lower cascode sit at their pulse operating point either way
xcascode_dummy VDD VCD split GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=120.0 as=120.0 pd=401.2 ps=401.2

.ends sink_array
