ls_up delay of both edges into 1 pF on each output

* the corner's supplies, then VDIG at its 1.62 V floor with the corner's VDD and with 4.6 V
vdig1 vdig1 0 {vdig}
vdd1 vdd1 0 {vdd}
vdig2 vdig2 0 1.62
vdd2 vdd2 0 {vdd}
vdig3 vdig3 0 1.62
vdd3 vdd3 0 4.6

* input at the controller's VDIG levels, 1 ns edges
vin1 in1 0 pulse(0 {vdig} 20n 1n 1n 300n 600n)
vin2 in2 0 pulse(0 1.62 20n 1n 1n 300n 600n)
vin3 in3 0 pulse(0 1.62 20n 1n 1n 300n 600n)

xshift1 in1 out1 outb1 vdig1 vdd1 0 ls_up
xshift2 in2 out2 outb2 vdig2 vdd2 0 ls_up
xshift3 in3 out3 outb3 vdig3 vdd3 0 ls_up
cout1 out1 0 1p
cout2 out2 0 1p
cout3 out3 0 1p
coutb1 outb1 0 1p
coutb2 outb2 0 1p
coutb3 outb3 0 1p

.control
tran 0.2n 600n
foreach case 1 2 3
  let half_in = v(vdig$case)[0] / 2
  let half_out = v(vdd$case)[0] / 2
  meas tran out_rise trig v(in$case) val=$&half_in rise=1 targ v(out$case) val=$&half_out rise=1
  meas tran out_fall trig v(in$case) val=$&half_in fall=1 targ v(out$case) val=$&half_out fall=1
  meas tran outb_fall trig v(in$case) val=$&half_in rise=1 targ v(outb$case) val=$&half_out fall=1
  meas tran outb_rise trig v(in$case) val=$&half_in fall=1 targ v(outb$case) val=$&half_out rise=1
  foreach edge out_rise out_fall outb_fall outb_rise
    let delay = $edge * 1e9
    echo "delay_ns = $&delay"
  end
end
.endc
.end
