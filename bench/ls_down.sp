ls_down delay of both edges into 100 fF

* the corner's supplies, then VDIG at its 1.62 V floor with the corner's VDD and with 4.6 V
vdig1 vdig1 0 {vdig}
vdd1 vdd1 0 {vdd}
vdig2 vdig2 0 1.62
vdd2 vdd2 0 {vdd}
vdig3 vdig3 0 1.62
vdd3 vdd3 0 4.6

* input at the VDD levels of the latches, 1 ns edges
vin1 in1 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
vin2 in2 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
vin3 in3 0 pulse(0 4.6 20n 1n 1n 100n 200n)

xshift1 in1 out1 vdig1 vdd1 0 ls_down
xshift2 in2 out2 vdig2 vdd2 0 ls_down
xshift3 in3 out3 vdig3 vdd3 0 ls_down
cout1 out1 0 100f
cout2 out2 0 100f
cout3 out3 0 100f

.control
tran 0.1n 250n
foreach case 1 2 3
  let half_in = v(vdd$case)[0] / 2
  let half_out = v(vdig$case)[0] / 2
  meas tran fall_s trig v(in$case) val=$&half_in rise=1 targ v(out$case) val=$&half_out fall=1
  meas tran rise_s trig v(in$case) val=$&half_in fall=1 targ v(out$case) val=$&half_out rise=1
  let fall_ns = fall_s * 1e9
  let rise_ns = rise_s * 1e9
  echo "delay_ns = $&fall_ns"
  echo "delay_ns = $&rise_ns"
end
.endc
.end
