current_design cal_ctrl

# CLOCKS
create_clock -name ref -period 83.333 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# div_late has the reference's period but no fixed phase to it out of lock. In lock it rises
# tau after ref, 2 ns at the least, and each edge must see the toggle of the ref edge before it,
# so it is modelled 1.9 ns after ref (the shortest tau less the phase wander) and that path is
# timed.
create_clock -name div_late -period 83.333 -waveform {1.9 43.567} [get_ports div_late]

# The loss flag clears lock and the quiet count asynchronously, and it is the only signal from
# div_late to ref. It rises only once the reference has stopped, and its fall after the
# reference returns can land near a falling edge, where it costs one quiet cycle at most.
set_false_path -from [get_clocks div_late] -to [get_clocks ref]

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides within 20 ns of cmp_clk, which leaves on the rising edge, and
# cmp is read on the falling edge.
set_input_delay -clock ref -max 25 [get_ports cmp]
set_input_delay -clock ref -min 0 [get_ports cmp]

# slip is set by the phase detector's flops tau after the rising edges of ref and div, at most
# 5 ns and their own delay, and it is read on the falling edge.
set_input_delay -clock ref -max 10 [get_ports slip]
set_input_delay -clock ref -min 0 [get_ports slip]

# rstn is released with no relation to the reference. At the first edges after release only
# single bits can change (count[0], quiet[0], ref_toggle and the loss flops), so a late release
# delays the time-out or lock by two cycles at most.
set_false_path -from [get_ports rstn]

# Outputs must settle through the boundary buffers and drivers before the rising edge that
# fires the phase detector.
set_output_delay -clock ref -max 10 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]
