.subckt readout ELEC VRO VCM CONN CONNB RST RSTB PD PDB IB VDD GND

* late reset release
* the level shifters rise fast and fall slowly, so RSTB and CONN go high while
* RST is still falling. The plate connection and the offset-storage gate are
* therefore driven from RST through this inverter pair, which switches only
* once RST is below about 0.9 V and every reset switch has opened.
* strong pull-down and weak pull-up put the threshold near 0.9 V
xlaten rstb_late RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* weak pull-up
xlatep rstb_late RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
* minimum inverter
xlatebn rst_late rstb_late GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xlatebp rst_late rstb_late VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* input plate
* wide, grounds the plate firmly during reset
xplgnd plate RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 8 to 16 kOhm for the pair in series
xplconn plate CONN plateseries GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
* as xplconn
xplrelease plateseries rstb_late ELEC GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* reset switches
* minimum size for low charge injection
xrssense sense RST VCM GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
* wider than xrssense, so that its injection cancels that of xrssense at VRO
xrsfb feedback RST VRO GND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.39 as=0.39 pd=2.5 ps=2.5

* offset storage
* the far plate of the feedback capacitor sits at VCM during reset, so the
* amplifier offset is held on that capacitor and cancels in the connect phase
* minimum size, its charge lands on a plate that VRO drives afterwards
xosvcm fbplate RST VCM GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
* a transmission gate is needed here because VRO reaches 1.75 V at ss, where
* the nfet alone opens. Both halves are equal so that their gate edges cancel.
* at most 29 kOhm over VRO 0.2 to 2 V at ss, a loop pole above 10 MHz
xosoutn fbplate rstb_late VRO GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
* equal to xosoutn
xosoutp fbplate rst_late VRO VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2

* attenuator
* 2 of 8 units of 0.5 pF, 0.03% ratio sigma
xcin sense plate sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=2
* 6 of 8 units
xcatt sense GND sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=6

* feedback network
* 1 of 8 units
xcfb feedback fbplate sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* 7 of 8 units
xcgnd feedback GND sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=7

xota sense feedback VRO PD PDB IB VDD GND rdo_ota

.ends readout
