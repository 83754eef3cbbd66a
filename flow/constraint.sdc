current_design minstim_ctrl

create_clock -name clk -period 10000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The bench changes START, RSTN and the codes in the low half of CLK, and the comparators are read
# one cycle after the strobe that sets them, so every input is taken to settle within 5 us of a
# rising edge. The comparators switch only after a strobe from this block has passed ls_up, a latch
# and ls_down, so no input is taken to change sooner than 20 ns after an edge.
set bench_inputs [get_ports {rstn start code_cath[*] code_anod[*]}]
set comparator_inputs [get_ports {cmp_hi cmp_lo}]
set_input_delay -max 5000 -clock clk [concat $bench_inputs $comparator_inputs]
set_input_delay -min 20 -clock clk [concat $bench_inputs $comparator_inputs]

# Every output feeds a kit buffer ahead of its level shifter and is taken to settle within half a
# period, which leaves the other half to the level shifters and the drivers.
set_output_delay -max 5000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $bench_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparator_inputs
set_load 0.005 [all_outputs]
