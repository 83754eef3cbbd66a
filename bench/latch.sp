latch_comp decisions 3 mV either side of the window thresholds

vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
iib vdd ib 2.5u

* threshold 1.1 V then 0.9 V, the input 3 mV above it, then below, each held over a strobe
vthreshold inn 0 pwl(0 1.1 40u 1.1 40.1u 0.9)
vinput inp 0 pwl(0 1.103 20u 1.103 20.1u 1.097 40u 1.097 40.1u 0.903 60u 0.903 60.1u 0.897)

* strobe at VDD level, 10 us after each input step, high for 5 us
vstrobe strobe 0 pwl(0 0 10u 0 10.005u {vdd} 15u {vdd} 15.005u 0
+ 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0
+ 50u 0 50.005u {vdd} 55u {vdd} 55.005u 0
+ 70u 0 70.005u {vdd} 75u {vdd} 75.005u 0)

xdut inp inn strobe out pd pdb ib vdd 0 latch_comp

.control
tran 0.01u 80u 0 20n
meas tran out_high1 find v(out) at = 19u
meas tran out_low1 find v(out) at = 39u
meas tran out_high2 find v(out) at = 59u
meas tran out_low2 find v(out) at = 79u
meas tran supply find v(vdd) at = 1u
let half = supply / 2
let correct = (out_high1 gt half) + (out_low1 lt half) + (out_high2 gt half) + (out_low2 lt half)
echo "correct = $&correct"
.endc
.end
