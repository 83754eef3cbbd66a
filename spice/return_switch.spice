.subckt return_switch RET TIE_VDD TIE_GNDB IB VDD GND

* switches, under 150 Ohm at ss, 2.5 V
xtop RET pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=90 as=90 pd=301.2 ps=301.2
xbottom RET ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

* break before make: each gate turns on only once the other switch has turned off
* pgate = nand(TIE_VDD, not ngate)
xnand_pa pgate TIE_VDD nand_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_pb pgate ngate_b nand_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_na pgate TIE_VDD nand_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_nb nand_mid ngate_b nand_low GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* ngate = nor(TIE_GNDB, not pgate), series pfets of 10 um for the 50 um switch
xnor_pa nor_mid TIE_GNDB nor_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnor_pb ngate pgate_b nor_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnor_na ngate TIE_GNDB nor_low GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3 as=3 pd=11.2 ps=11.2
xnor_nb ngate pgate_b nor_low GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3 as=3 pd=11.2 ps=11.2

* gate sensing, threshold near 0.6 V so the nfet switch is off before the pfet starts
xsense_n_p ngate_b ngate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2
xsense_n_n ngate_b ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* threshold near vdd - 0.6 V for the pfet switch
xsense_p_p pgate_b pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2
xsense_p_n pgate_b pgate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2

* edge rate: a step of RET drives the electrode pin capacitance through the tissue resistance and
* gave a current spike of VDD over 2 kOhm at every sink pulse edge. The pfet turns on through a 10 uA
* mirror into a 0.5 pF Miller capacitor from RET, so RET rises at about 20 V/us, set by the bias current
* rather than by the supply. The nfet turns on through 270 kOhm instead, because it must also ground
* RET with no bias in power-down; RET is estimated to fall in 0.1 to 0.4 us. Each switch also turns
* off through 270 kOhm, so its Miller capacitor does not kick the floating RET by half a volt
* at the changeover.
xslew_diode IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xslew_top_limit nand_low IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xslew_top_off VDD nand_high GND sky130_fd_pr__res_high_po w=0.35 l=270
xslew_top_c RET pgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xslew_bottom_r VDD nor_high GND sky130_fd_pr__res_high_po w=0.35 l=270
xslew_bottom_off nor_low GND GND sky130_fd_pr__res_high_po w=0.35 l=270
xslew_bottom_c ngate RET sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends return_switch
