bias reference currents against 20 uA

.include $ROOT/bench/include/ibias_source.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xibias ibias vdd ibias_source

* each reference output held at its replica drain, 100 mV from its rail
vsnk iref_snk 0 0.1
vsrc iref_src vdd -0.1

* block bias outputs into 1 V
vblocks blocks 0 1
xbias ibias iref_snk iref_src vref_snk vref_src vcm vth_hi vth_lo blocks blocks blocks blocks blocks blocks blocks blocks pd pdb vdd 0 bias

.control
op
let snk = 100 * (i(vsnk) / 20u - 1)
let src = 100 * (-i(vsrc) / 20u - 1)
echo "iref_error_pct = $&snk"
echo "iref_error_pct = $&src"
.endc
.end
