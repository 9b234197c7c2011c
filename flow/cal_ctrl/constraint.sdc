current_design cal_ctrl

# REFERENCE CLOCK
create_clock -name ref -period 83.333 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides within 20 ns of cmp_clk, which leaves on the rising edge, and
# cmp is read on the falling edge.
set_input_delay -clock ref -max 25 [get_ports cmp]
set_input_delay -clock ref -min 0 [get_ports cmp]

# rstn is released with no relation to the reference. At the first falling edge after
# release only count[0] can change, so a late release costs one cycle of the wait.
set_false_path -from [get_ports rstn]

# Outputs must settle through the boundary buffers and drivers before the rising edge that
# fires the phase detector.
set_output_delay -clock ref -max 10 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]
