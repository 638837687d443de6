# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# CLOCKED PORTS
set clocked_inputs [get_ports {rst_n trim_start thr_code[*]}]
set_input_delay -clock clk -max 4.0 $clocked_inputs
set_input_delay -clock clk -min 0.5 $clocked_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# COMPARATOR INPUT
# dout has no relation to clk and only the two-flop synchroniser samples it. Its hold check is
# dropped, and the wire to the first flop keeps a 5 ns bound in place of a clocked budget.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports dout]
set_false_path -hold -from [get_ports dout]
