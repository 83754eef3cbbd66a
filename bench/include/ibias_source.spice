* 10 uA bias source of the bench: a cascoded pfet mirror on vdd, so the pin sees a real compliance
.subckt ibias_source OUT VDD
iref ref_cas 0 10u
rref_cas ref_in ref_cas 20k
xdiode ref_mid ref_in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xdiode_cas ref_in ref_cas ref_mid ref_mid sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2
xout out_mid ref_in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=36 as=36 pd=121.2 ps=121.2
xout_cas OUT ref_cas out_mid out_mid sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2
.ends ibias_source
