minstim full-scale current at 1 V driver drop

.include $ROOT/bench/include/ibias_source.spice
.include $ROOT/spice/sink_driver.spice
.include $ROOT/spice/source_driver.spice

vdd vdd 0 {vdd}
xibias ibias vdd ibias_source

* control lines through 1 kOhm
vpd pd_in 0 0
rpd pd_in pd 1k
vpdb pdb_in 0 {vdd}
rpdb pdb_in pdb 1k
von on_in 0 {vdd}
ron on_in on 1k
voff off_in 0 0
roff off_in off 1k

xbias ibias repd_snk repd_src vref_snk vref_src vcm vth_hi vth_lo ib_servo_snk ib_ref_snk ib_servo_src ib_ref_src ib_rdo ib_cmp_hi ib_cmp_lo pd pdb vdd 0 bias
* the readout and comparator bias pins, terminated as their blocks do
xload_rdo ib_rdo ib_rdo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_hi ib_cmp_hi ib_cmp_hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2
xload_lo ib_cmp_lo ib_cmp_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=3 as=3 pd=11.2 ps=11.2

xsink elec_snk on on on on on off off off off off repd_snk vref_snk ib_servo_snk ib_ref_snk pd pdb vdd 0 sink_driver
xsource elec_src on on on on on off off off off off repd_src vref_src ib_servo_src ib_ref_src pd pdb vdd 0 source_driver

* electrodes held 1 V from the active rail
velec_snk elec_snk 0 1.0
velec_src elec_src vdd -1.0

.control
op
let isnk = -i(velec_snk) * 1e6
let isrc = i(velec_src) * 1e6
echo "fs_ua = $&isnk"
echo "fs_ua = $&isrc"
.endc
.end
