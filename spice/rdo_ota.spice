.subckt rdo_ota INP INN OUT PD PDB IB VDD GND

* bias
* 5 uA at 0.5 uA a unit, weak inversion for low sink headroom
xib IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
* one unit, 0.5 uA
xnbp vbp IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* pmos unit, 0.5 uA
xpbp vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
* one unit, 0.5 uA
xncp vcp IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* narrow diode, about 0.5 V across the mirror
xpcp vcp vcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
* pmos unit, 0.5 uA
xpcn vcn vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
* narrow diode, about 0.2 V across the sinks
xncn vcn vcn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=10 ad=0.9 as=0.9 pd=4.2 ps=4.2

* input pair
* three units, 1.5 uA
xtail tail vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=3 ad=4.8 as=4.8 pd=17.2 ps=17.2
* wide for low vsg at ss with vcm 1.15 V, bodies at their own source
xinp foldl INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
* matched to xinp
xinn foldr INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* folding sinks and cascodes
* four units, 2 uA, above the 1.5 uA tail so neither fold node collapses in slew
xsinkl foldl IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* matched to xsinkl
xsinkr foldr IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 1.25 uA, wide for a small vgs
xcasl mirror vcn foldl GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
* matched to xcasl
xcasr OUT vcn foldr GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2

* wide-swing pmos mirror
* 1.25 uA, long for output resistance
xmirl srcl mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2
* matched to xmirl
xmirr srcr mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2
* 1.25 uA, l=4 because the l=2 bin draws 0.2 uA of impact-ionization current at ff
xpcasl mirror vcp srcl VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=19.2 as=19.2 pd=65.2 ps=65.2
* matched to xpcasl
xpcasr OUT vcp srcr VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=19.2 as=19.2 pd=65.2 ps=65.2

* power-down clamps
* minimum switches, off in operation
xpdib IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum switch
xpdbp vbp PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum switch
xpdcp vcp PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum switch
xpdmir mirror PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum switch
xpdout OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends rdo_ota
