.subckt ls_up IN OUT OUTB VDIG VDD GND

* input inverter at VDIG
* minimum logic device
xminn in_b IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xminp in_b IN VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* cross-coupled pair
* wide, to pull down against the pfet with 1.62 V of gate drive
xmdowna node_a IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* same as the other pull-down
xmdownb node_b in_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* long and narrow, so it loses the fight at VDD 4.6 V, twice the other pull-up for the power-up bias
xmupa node_a node_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* long and narrow, so it loses the fight at VDD 4.6 V
xmupb node_b node_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* power-up state
* Without VDIG both pull-downs are off and IN floats, so the pair settles by asymmetry alone. node_a is tied to VDD and
* node_b to GND by 50 fF each, the keeper pulls node_b low whenever node_a is high, and the node_a pull-up is the wider
* one. The keeper is off in the other state and never fights a pull-down.
* weak, only needs to beat leakage
xmkeep node_b node_a GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 50 fF, node_a follows a VDD ramp
xcupa node_a VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF, node_b stays at GND during a VDD ramp
xcdownb node_b GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output buffers
* 1 pF in well under 100 ns at ss 2.5 V
xmoutn OUT node_a GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* twice the nfet
xmoutp OUT node_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* as OUT
xmoutbn OUTB node_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* as OUT
xmoutbp OUTB node_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

.ends ls_up
