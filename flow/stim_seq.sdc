current_design stim_seq

# 1 MHz from the array's clock tree
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# start and range_sel come from the array's row logic on the same clock
set_input_delay 200 -clock clk [get_ports {start range_sel}]

# The resets are asynchronous by design: rst_n, vddl_ok and clk_ok clear the synchroniser
# directly, and its two flops time the release.
set_false_path -from [get_ports {rst_n vddl_ok clk_ok}]

# each output drives one level shifter input and about 50 um of route
set_output_delay 200 -clock clk [all_outputs]
set_load 0.03 [all_outputs]

# every input, the clock too, arrives through a kit receiver buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# 5 % derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
