.subckt return_switch RET TIE_VDD TIE_GNDB VDD GND

* switches, under 150 Ohm at ss, 2.5 V
xtop RET pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=90 as=90 pd=301.2 ps=301.2
xbottom RET ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

* break before make: each gate turns on only once the other switch has turned off
* pgate = nand(TIE_VDD, not ngate), 10 um to drive the 150 um switch in a few ns
xnand_pa pgate TIE_VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_pb pgate ngate_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_na pgate TIE_VDD nand_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnand_nb nand_mid ngate_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* ngate = nor(TIE_GNDB, not pgate), series pfets of 10 um for the 50 um switch
xnor_pa nor_mid TIE_GNDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnor_pb ngate pgate_b nor_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xnor_na ngate TIE_GNDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3 as=3 pd=11.2 ps=11.2
xnor_nb ngate pgate_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3 as=3 pd=11.2 ps=11.2

* gate sensing, threshold near 0.6 V so the nfet switch is off before the pfet starts
xsense_n_p ngate_b ngate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2
xsense_n_n ngate_b ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* threshold near vdd - 0.6 V for the pfet switch
xsense_p_p pgate_b pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2
xsense_p_n pgate_b pgate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2
.ends return_switch
