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
set_input_delay $io_delay -clock clk [get_ports start]
set_output_delay $io_delay -clock clk [all_outputs]

# clk is p2. The comparator decides at the fall of p2, so comp_bit changes about 100 ns after each rise and then
# holds until the next fall.
set_input_delay 100.0 -clock clk [get_ports comp_bit]

# rst_n reaches only the synchroniser's reset pins and its release is resynchronised there. The synchroniser's
# output into the other registers' reset pins is timed as recovery and removal.
set_false_path -from [get_ports rst_n]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
