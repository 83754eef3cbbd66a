* both drivers with the transistor bias block, fed by the bench's bias source; the readout and
* comparator bias pins are terminated as their blocks terminate them; both ELEC enables are held on
.subckt driver_pair ELEC_SNK ELEC_SRC D0 D1 D2 D3 D4 PD PDB VDD
xibias ibias VDD ibias_source
xbias ibias repd_snk repd_src vref_snk vref_src vcm vth_hi vth_lo ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src ib_rdo ib_cmp_hi ib_cmp_lo ib_ret PD PDB VDD 0 bias
xload_rdo ib_rdo ib_rdo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_hi ib_cmp_hi ib_cmp_hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_lo ib_cmp_lo ib_cmp_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xsink ELEC_SNK D0 D1 D2 D3 D4 VDD repd_snk vref_snk ib_servo_snk ib_ref_snk PD PDB VDD 0 sink_driver
xsource ELEC_SRC D0 D1 D2 D3 D4 VDD repd_src vref_src ib_servo_src ib_ref_src PD PDB VDD 0 source_driver
.ends driver_pair
