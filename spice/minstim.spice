.subckt minstim ELEC RET IBIAS PD SNK0 SNK1 SNK2 SNK3 SNK4 SRC0 SRC1 SRC2 SRC3 SRC4 SNK_EN SRC_EN RET_VDD RET_GND RDO_RST RDO_CONN CMP_STROBE CMP_HI CMP_LO VDIG VDD GND

* logic outputs enter through kit cells at vdig; pd is inverted here so that a shifter
* that powers up without vdig holds the channel powered down
xin_pd PD GND GND VDIG VDIG en_dig sky130_fd_sc_hd__inv_1
xin_snk0 SNK0 GND GND VDIG VDIG snk0_dig sky130_fd_sc_hd__buf_1
xin_snk1 SNK1 GND GND VDIG VDIG snk1_dig sky130_fd_sc_hd__buf_1
xin_snk2 SNK2 GND GND VDIG VDIG snk2_dig sky130_fd_sc_hd__buf_1
xin_snk3 SNK3 GND GND VDIG VDIG snk3_dig sky130_fd_sc_hd__buf_1
xin_snk4 SNK4 GND GND VDIG VDIG snk4_dig sky130_fd_sc_hd__buf_1
xin_src0 SRC0 GND GND VDIG VDIG src0_dig sky130_fd_sc_hd__buf_1
xin_src1 SRC1 GND GND VDIG VDIG src1_dig sky130_fd_sc_hd__buf_1
xin_src2 SRC2 GND GND VDIG VDIG src2_dig sky130_fd_sc_hd__buf_1
xin_src3 SRC3 GND GND VDIG VDIG src3_dig sky130_fd_sc_hd__buf_1
xin_src4 SRC4 GND GND VDIG VDIG src4_dig sky130_fd_sc_hd__buf_1
xin_snk_en SNK_EN GND GND VDIG VDIG snk_en_dig sky130_fd_sc_hd__buf_1
xin_src_en SRC_EN GND GND VDIG VDIG src_en_dig sky130_fd_sc_hd__buf_1
xin_ret_vdd RET_VDD GND GND VDIG VDIG ret_vdd_dig sky130_fd_sc_hd__buf_1
xin_ret_gnd RET_GND GND GND VDIG VDIG ret_gnd_dig sky130_fd_sc_hd__buf_1
xin_rst RDO_RST GND GND VDIG VDIG rst_dig sky130_fd_sc_hd__buf_1
xin_conn RDO_CONN GND GND VDIG VDIG conn_dig sky130_fd_sc_hd__buf_1
xin_strobe CMP_STROBE GND GND VDIG VDIG strobe_dig sky130_fd_sc_hd__buf_1

* level shifters to vdd
xls_pd en_dig pdb_hv pd_hv VDIG VDD GND ls_up
xls_snk0 snk0_dig snk0_hv snk0_hv_b VDIG VDD GND ls_up
xls_snk1 snk1_dig snk1_hv snk1_hv_b VDIG VDD GND ls_up
xls_snk2 snk2_dig snk2_hv snk2_hv_b VDIG VDD GND ls_up
xls_snk3 snk3_dig snk3_hv snk3_hv_b VDIG VDD GND ls_up
xls_snk4 snk4_dig snk4_hv snk4_hv_b VDIG VDD GND ls_up
xls_src0 src0_dig src0_hv src0_hv_b VDIG VDD GND ls_up
xls_src1 src1_dig src1_hv src1_hv_b VDIG VDD GND ls_up
xls_src2 src2_dig src2_hv src2_hv_b VDIG VDD GND ls_up
xls_src3 src3_dig src3_hv src3_hv_b VDIG VDD GND ls_up
xls_src4 src4_dig src4_hv src4_hv_b VDIG VDD GND ls_up
xls_snk_en snk_en_dig snk_en_hv snk_en_hv_b VDIG VDD GND ls_up
xls_src_en src_en_dig src_en_hv src_en_hv_b VDIG VDD GND ls_up
xls_ret_vdd ret_vdd_dig tie_vdd_hv tie_vdd_hv_b VDIG VDD GND ls_up
xls_ret_gnd ret_gnd_dig tie_gnd_hv tie_gnd_hv_b VDIG VDD GND ls_up
xls_rst rst_dig rst_hv rst_hv_b VDIG VDD GND ls_up
xls_conn conn_dig conn_hv conn_hv_b VDIG VDD GND ls_up
xls_strobe strobe_dig strobe_hv strobe_hv_b VDIG VDD GND ls_up

* analog blocks
xbias IBIAS repd_snk repd_src vref_snk vref_src vcm vth_hi vth_lo ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src ib_rdo ib_cmp_hi ib_cmp_lo ib_ret pd_hv pdb_hv VDD GND bias
xcore ELEC snk0_hv snk1_hv snk2_hv snk3_hv snk4_hv src0_hv src1_hv src2_hv src3_hv src4_hv snk_en_hv src_en_hv repd_snk repd_src vref_snk vref_src ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src pd_hv pdb_hv VDD GND core
xreturn RET tie_vdd_hv tie_gnd_hv_b ib_ret VDD GND return_switch
xreadout ELEC vro vcm conn_hv conn_hv_b rst_hv rst_hv_b pd_hv pdb_hv ib_rdo VDD GND readout
xcmp_hi vro vth_hi strobe_hv hi_hv pd_hv pdb_hv ib_cmp_hi VDD GND latch_comp
xcmp_lo vth_lo vro strobe_hv lo_hv pd_hv pdb_hv ib_cmp_lo VDD GND latch_comp

* comparator outputs back to vdig; the shifter inverts and a kit inverter restores the sense
xls_hi hi_hv hi_b_dig VDIG VDD GND ls_down
xls_lo lo_hv lo_b_dig VDIG VDD GND ls_down
xout_hi hi_b_dig GND GND VDIG VDIG CMP_HI sky130_fd_sc_hd__inv_1
xout_lo lo_b_dig GND GND VDIG VDIG CMP_LO sky130_fd_sc_hd__inv_1

* wire estimates: electrode and power-down lines cross the macro
cwire_elec ELEC GND 0.5p
cwire_pd pd_hv GND 0.5p
cwire_pdb pdb_hv GND 0.5p
cwire_vro vro GND 0.1p
.ends minstim
