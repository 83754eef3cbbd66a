.subckt source_driver ELEC D0 D1 D2 D3 D4 EN REPD VREF IB_SERVO IB_REF PD PDB VDD GND
xarray ELEC outd REPD vg vc vcu vcd active D0 D1 D2 D3 D4 VDD GND source_array
xservo REPD outd vc vcu vcd active EN PD PDB IB_SERVO VDD GND servo_amp_source
xref REPD VREF vg PD PDB IB_REF VDD GND ref_amp_source
.ends source_driver
