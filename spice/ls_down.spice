.subckt ls_down IN OUT VDIG VDD GND

* VDD is not used. The pfet turns off with its gate above its source at VDIG, so a plain inverter crosses down.

* pfet body at its own source, VDIG
* 1.62 V of vsg at ss 0 C, so twice the nfet
xmup OUT IN VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* minimum logic device
xmdown OUT IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends ls_down
