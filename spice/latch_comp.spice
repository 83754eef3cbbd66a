.subckt latch_comp INP INN STROBE OUT PD PDB IB VDD GND

* bias mirrors
* terminates 2.5 uA at low density, L=8 for mirror accuracy
xmib IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
* small switch, only discharges the bias line
xmiboff IB PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 1 uA into the pmos diode, 0.4 of the ib device
xmref bias_p IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
* weak inversion, so the tail keeps about 0.1 V of headroom
xmpref bias_p bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
* small switch, only lifts the bias line
xmprefoff bias_p PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* preamplifier
* 2 uA tail, twice the diode
xmtail tail bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
* 1.3 mV vth sigma at 80 um2, wide for low vsg at 1.25 V input and ss 2.5 V
xminp mirror INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
* matches the positive input device
xminn stage1 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
* 1 mV vth sigma at 64 um2
xmload mirror mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
* matches the diode load
xmloadout stage1 mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2

* gain stage
* same current density as the load, 1 uA
xmgain stage2 stage1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 1 uA, copy of the pmos diode
xmsource stage2 bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
* holds the gain stage low in power-down
xmstage2off stage2 PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* decision inverter
* long channel limits the crossover current while stage2 passes mid-rail
xmdecn sense stage2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
* long channel, as above
xmdecp sense stage2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* decision buffer
* minimum logic device
xmbuf1n decision_b sense GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmbuf1p decision_b sense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* minimum logic device
xmbuf2n decision decision_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmbuf2p decision decision_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* strobe timing
* The slave latch follows STROBE and the master follows a copy delayed by 85 to 210 ns, so on the falling edge the slave
* has closed before the master opens. The decision is therefore taken when the delayed copy rises, and the inputs must
* hold until then.
* Simulate with reltol=1e-4. At the default 1e-3, ff transients cross the strobe edges in steps of about 15 ns and the
* latches settle in the wrong state.
* minimum logic device
xmstrbn strobe_b STROBE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmstrbp strobe_b STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* minimum logic device
xmstrbufn strobe_buf strobe_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmstrbufp strobe_buf strobe_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* long channel into the delay capacitor
xmslown slow_b STROBE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* long channel, so the falling edge waits longest
xmslowp slow_b STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
* delay capacitor, 200 fF
xcdelay slow_b GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* minimum logic device
xmdeln delayed slow_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmdelp delayed slow_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* minimum logic device
xmdelbn delayed_b delayed GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* twice the nfet
xmdelbp delayed_b delayed VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* master latch, open while the delayed strobe is low
* two in series, twice the minimum width
xmsetmn0 set_m_stack decision GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmsetmn1 set_m_b delayed_b set_m_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmsetmp0 set_m_b delayed_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmsetmp1 set_m_b decision VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmresetmn0 reset_m_stack decision_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmresetmn1 reset_m_b delayed_b reset_m_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmresetmp0 reset_m_b delayed_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmresetmp1 reset_m_b decision_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmmastern0 master_stack master_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmmastern1 master set_m_b master_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmmasterp0 master set_m_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmmasterp1 master master_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmmasterbn0 master_b_stack master GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmmasterbn1 master_b reset_m_b master_b_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmmasterbp0 master_b reset_m_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmmasterbp1 master_b master VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* slave latch, open while STROBE is high, cleared by PDB
* two in series, twice the minimum width
xmsetsn0 set_s_stack master GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmsetsn1 set_s_b strobe_buf set_s_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmsetsp0 set_s_b strobe_buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmsetsp1 set_s_b master VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmresetsn0 reset_s_stack master_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmresetsn1 reset_s_b strobe_buf reset_s_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmresetsp0 reset_s_b strobe_buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmresetsp1 reset_s_b master_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmslaven0 slave_stack slave_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* two in series, twice the minimum width
xmslaven1 slave set_s_b slave_stack GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmslavep0 slave set_s_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmslavep1 slave slave_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* three in series, three times the minimum width
xmslavebn0 slave_b_stack0 PDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
* three in series, three times the minimum width
xmslavebn1 slave_b_stack1 slave slave_b_stack0 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
* three in series, three times the minimum width
xmslavebn2 slave_b reset_s_b slave_b_stack1 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
* twice the minimum width
xmslavebp0 slave_b reset_s_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmslavebp1 slave_b slave VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* twice the minimum width
xmslavebp2 slave_b PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* output nor with PD, so OUT is low in power-down
* minimum nor pull-down
xmnor1n OUT slave_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* minimum nor pull-down
xmnor2n OUT PD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* series pair, four times the nfet
xmnor1p nor_mid slave_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* series pair, four times the nfet
xmnor2p OUT PD nor_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

.ends latch_comp
