current_design minstim_ctrl

create_clock -name clk -period 10000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The bench changes START, RSTN and the codes in the low half of CLK, so every input is taken to
# settle within 5 us of a rising edge. The comparators switch only after a strobe from this block has
# passed ls_up, a latch and ls_down, so no input is taken to change sooner than 20 ns after an edge.
set bench_inputs [get_ports {start code_cath[*] code_anod[*]}]
set comparator_inputs [get_ports {cmp_hi cmp_lo}]
set_input_delay -max 5000 -clock clk $bench_inputs
set_input_delay -min 20 -clock clk [concat $bench_inputs $comparator_inputs]

# The comparators are read at the falling edge half a cycle after the strobe, so they are taken to
# settle within a quarter period of the strobe's rising edge.
set_input_delay -max 2500 -clock clk $comparator_inputs

# RSTN also clears the falling-edge registers. It is timed from the falling edge, because the bench
# releases it in the middle of a low half and an arrival at that edge would race those registers.
set_input_delay -max 2500 -clock clk -clock_fall [get_ports rstn]
set_input_delay -min 20 -clock clk -clock_fall [get_ports rstn]

# Every output feeds a kit buffer ahead of its level shifter. The outputs of the rising edge are
# taken to settle within half a period, which leaves the other half to the level shifters and drivers.
set rising_outputs [get_ports {pd snk_en src_en rdo_rst cmp_strobe busy bal_fail}]
set_output_delay -max 5000 -clock clk $rising_outputs
set_output_delay -min 0 -clock clk $rising_outputs

# The codes and RET leave at the falling edge and must reach the drivers at least 2 us before the
# enables, so they are taken to settle within a quarter period.
set falling_outputs [get_ports {snk_code[*] src_code[*] ret_vdd ret_gnd}]
set_output_delay -max 7500 -clock clk -clock_fall $falling_outputs
set_output_delay -min 0 -clock clk -clock_fall $falling_outputs

# rdo_conn rises at a rising edge and falls at a falling edge. Timed from the rising edge with this
# budget, its fall settles within a quarter period like the codes.
set_output_delay -max 2500 -clock clk [get_ports rdo_conn]
set_output_delay -min 0 -clock clk [get_ports rdo_conn]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports {clk rstn}] $bench_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparator_inputs
set_load 0.005 [all_outputs]
