return switch on-resistance of each side at 620 uA

vdd vdd 0 {vdd}
iib vdd ib 2.5u

* control lines at the level shifters' full swing, the pfet side on first
vtie_vdd tie_vdd 0 {vdd}
vtie_gndb tie_gndb 0 {vdd}
iret ret 0 620u

xdut ret tie_vdd tie_gndb ib vdd 0 return_switch

.control
op
let ron = (v(vdd) - v(ret)) / 620e-6
echo "top side: ret $&v(ret) V"
echo "ron_ohm = $&ron"

alter vtie_vdd dc = 0
alter vtie_gndb dc = 0
alter iret dc = -620e-6
op
let ron = v(ret) / 620e-6
echo "bottom side: ret $&v(ret) V"
echo "ron_ohm = $&ron"
.endc
.end
