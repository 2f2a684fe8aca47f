# Constraints of the calibration logic, 5 MHz clock
current_design offset_cal

set clk_period 200.0
set io_delay   20.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk [get_ports {start comp_bit}]
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n is asynchronous to clk: bound its paths to the registers' reset pins to half a period, and drop their
# removal checks
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {$clk_period / 2}]
set_false_path -hold -from [get_ports rst_n]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
