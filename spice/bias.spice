.subckt bias IBIAS IREF_SNK IREF_SRC VREF_SNK VREF_SRC VCM VTH_HI VTH_LO IB_SERVO_SNK IB_REF_SNK IB_SERVO_SRC IB_REF_SRC IB_RDO IB_CMP_HI IB_CMP_LO IB_RET PD PDB VDD GND

* input switch; the pin is released in power-down so the bench source draws nothing
* wide because body effect leaves the nmos little overdrive at ss, 2.5 V
xpin_n IBIAS PDB ncas GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xpin_p IBIAS PD ncas VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* nmos reference, self-biased wide-swing cascode; 30 kOhm puts 0.3 V across the mirror devices
xr_ncas ncas ngate GND sky130_fd_pr__res_high_po w=1 l=90
* 10 uA a unit at about 0.3 V overdrive, 0.25% current sigma at 200 um2
xn_diode n_ref ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
* cascodes at ten times the density, so their lower vgs adds to the mirror vds
xn_diode_cas ngate ncas n_ref GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2

* sourcing reference, 20 uA
xn_src_a n_src ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xn_src_b n_src ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xn_src_cas n_src_top ncas n_src GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
* second cascode from vdd; above about 3 V of vds the nfet loses drain current to the substrate
xn_src_top IREF_SRC VDD n_src_top GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2

* pmos reference feed, 10 uA
xn_feed n_feed ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xn_feed_cas pcas ncas n_feed GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2

* vdd - 100 mV, a half unit of 5 uA through 20 kOhm
xn_vref VREF_SRC ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2
xr_vref_src VDD VREF_SRC GND sky130_fd_pr__res_high_po w=1 l=60

* pmos reference, 20 kOhm keeps the stack within 2.5 V at ss
xr_pcas pgate pcas GND sky130_fd_pr__res_high_po w=1 l=60
* 10 uA a unit at about 0.3 V overdrive, 600 um2
xp_diode p_ref pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xp_diode_cas pgate pcas p_ref p_ref sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2

* sinking reference, 20 uA
xp_snk_a p_snk pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xp_snk_b p_snk pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xp_snk_cas IREF_SNK pcas p_snk p_snk sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=72 as=72 pd=241.2 ps=241.2

* 100 mV, a half unit of 5 uA through 20 kOhm
xp_vref VREF_SNK pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 ad=18 as=18 pd=61.2 ps=61.2
xr_vref_snk VREF_SNK GND GND sky130_fd_pr__res_high_po w=1 l=60

* window string, 10 uA: VTH_HI 1.1 V, VCM 1.0 V, VTH_LO 0.9 V
xp_string VTH_HI pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xr_hi VTH_HI VCM GND sky130_fd_pr__res_high_po w=1 l=30
xr_lo VCM VTH_LO GND sky130_fd_pr__res_high_po w=1 l=30
xr_base_a VTH_LO base_a GND sky130_fd_pr__res_high_po w=1 l=90
xr_base_b base_a base_b GND sky130_fd_pr__res_high_po w=1 l=90
xr_base_c base_b GND GND sky130_fd_pr__res_high_po w=1 l=90

* block biases, quarter units for 2.5 uA and a half unit for 5 uA
xp_servo_snk IB_SERVO_SNK pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_ref_snk IB_REF_SNK pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_servo_src IB_SERVO_SRC pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_ref_src IB_REF_SRC pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_cmp_hi IB_CMP_HI pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_cmp_lo IB_CMP_LO pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2
xp_rdo IB_RDO pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 ad=18 as=18 pd=61.2 ps=61.2
xp_ret IB_RET pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=9 as=9 pd=31.2 ps=31.2

* power-down, small switches that only hold the gate lines at a rail
xpd_ngate ngate PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_ncas ncas PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pgate pgate PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpd_pcas pcas PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends bias
