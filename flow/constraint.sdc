current_design clk_ready

# 30 times the rate of the 32.768 kHz crystal
create_clock -name clk_sq -period 1000 [get_ports clk_sq]
set period [get_property [get_clocks clk_sq] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk_sq]
set_clock_uncertainty -hold 0.05 [get_clocks clk_sq]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n is released with no relation to clk_sq, so its delay to the registers
# is bounded and its removal check is dropped.
set_input_delay -clock clk_sq 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_output_delay -clock clk_sq -max [expr {0.2 * $period}] [get_ports ready]
set_output_delay -clock clk_sq -min 0 [get_ports ready]
