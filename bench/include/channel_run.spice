* whole-channel run shared by the channel benches; the deck sets code_cath and code_anod
.param bit_high = {vdig}

* supplies through 1 Ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vdigital vdig_src 0 {vdig}
rdigital vdig_src vdig 1
xibias ibias vdd ibias_source

* clock, reset and start at vdig through 1 kOhm, 5 ns edges
vclock clock_src 0 pulse(0 {vdig} 5u 5n 5n 4.995u 10u)
rclock clock_src clock 1k
* reset is released in the middle of a low clock half, away from the rising edges at 5u + n * 10u
vreset reset_src 0 pwl(0 0 22.5u 0 22.505u {vdig})
rreset reset_src rstn 1k
* start after the balancing pass that follows reset (over by about 80 us), also in a low clock half
vstart start_src 0 pwl(0 0 102.5u 0 102.505u {vdig} 112.5u {vdig} 112.505u 0)
rstart start_src start 1k

* codes
vcath4 cath4 0 {bit_high * (floor(code_cath / 16) - 2 * floor(code_cath / 32))}
vcath3 cath3 0 {bit_high * (floor(code_cath / 8) - 2 * floor(code_cath / 16))}
vcath2 cath2 0 {bit_high * (floor(code_cath / 4) - 2 * floor(code_cath / 8))}
vcath1 cath1 0 {bit_high * (floor(code_cath / 2) - 2 * floor(code_cath / 4))}
vcath0 cath0 0 {bit_high * (code_cath - 2 * floor(code_cath / 2))}
vanod4 anod4 0 {bit_high * (floor(code_anod / 16) - 2 * floor(code_anod / 32))}
vanod3 anod3 0 {bit_high * (floor(code_anod / 8) - 2 * floor(code_anod / 16))}
vanod2 anod2 0 {bit_high * (floor(code_anod / 4) - 2 * floor(code_anod / 8))}
vanod1 anod1 0 {bit_high * (floor(code_anod / 2) - 2 * floor(code_anod / 4))}
vanod0 anod0 0 {bit_high * (code_anod - 2 * floor(code_anod / 2))}

* controller in d_cosim; the first node of each list is the vector's most significant bit
aadc [clock rstn start hi lo cath4 cath3 cath2 cath1 cath0 anod4 anod3 anod2 anod1 anod0]
+ [dclock drstn dstart dhi dlo dcath4 dcath3 dcath2 dcath1 dcath0 danod4 danod3 danod2 danod1 danod0] input_bridge
.model input_bridge adc_bridge(in_low={vdig / 2} in_high={vdig / 2})
actrl [dclock drstn dstart dhi dlo dcath4 dcath3 dcath2 dcath1 dcath0 danod4 danod3 danod2 danod1 danod0]
+ [dpd dsnk4 dsnk3 dsnk2 dsnk1 dsnk0 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 dsnk_en dsrc_en dret_vdd dret_gnd drst dconn dstrobe dbusy dfail] controller
.model controller d_cosim simulation="$ROOT/build/cosim/minstim_ctrl_cosim.so"
adac [dpd dsnk4 dsnk3 dsnk2 dsnk1 dsnk0 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 dsnk_en dsrc_en dret_vdd dret_gnd drst dconn dstrobe dbusy dfail]
+ [pd snk4 snk3 snk2 snk1 snk0 src4 src3 src2 src1 src0 snk_en src_en ret_vdd ret_gnd rdo_rst rdo_conn strobe busy fail] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdig} t_rise=1n t_fall=1n)

* the channel
xchannel elec ret ibias pd snk0 snk1 snk2 snk3 snk4 src0 src1 src2 src3 src4 snk_en src_en ret_vdd ret_gnd rdo_rst rdo_conn strobe hi lo vdig vdd 0 minstim

* electrode load
vload elec elec_load 0
rseries elec_load cap_top 2k
cdouble cap_top ret 500n
* the capacitor starts empty; its operating-point voltage would only reflect leakage,
* and RET floats at the operating point because the bridges read zero there
.ic v(cap_top)=0 v(ret)=0

.control
set filetype=ascii
save time v(cap_top) v(ret) i(vload) v(pd) v(snk4) v(snk3) v(snk2) v(snk1) v(snk0) v(src4) v(src3) v(src2) v(src1) v(src0) v(snk_en) v(src_en) v(ret_vdd) v(ret_gnd) v(busy) v(fail)
* ngspice's default tolerance for this long run: at each corner it gave the same balance pulses,
* and figures within 0.01%, as the sign-off's 1e-4 (design failures log, Simulation time)
option reltol=1e-3
* the run ends 25 us after the residual's instant, 1 ms after the anodic phase; with steps of up to
* 1 us instead of 0.5 us and an end at 1.7 ms, every corner gave the same figures to five digits
tran 0.2u 1.58m 0 1u
write channel.raw v(cap_top) v(ret) i(vload) v(pd) v(snk4) v(snk3) v(snk2) v(snk1) v(snk0) v(src4) v(src3) v(src2) v(src1) v(src0) v(snk_en) v(src_en) v(ret_vdd) v(ret_gnd) v(busy) v(fail)
.endc
