.subckt sink_driver ELEC D0 D1 D2 D3 D4 EN REPD VREF IB_SERVO IB_REF PD PDB VDD GND
xarray ELEC outd REPD vg vc vcu vcd idle D0 D1 D2 D3 D4 VDD GND sink_array
xservo REPD outd vc vcu vcd idle EN PD PDB IB_SERVO VDD GND servo_amp_sink
xref REPD VREF vg PD PDB IB_REF VDD GND ref_amp_sink
.ends sink_driver
