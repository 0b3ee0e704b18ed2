current_design cal_sar

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# trim, cal and done switch the DAC and the threshold gate. The analog path
# settles over the rest of a trial, so the pins are only held to one period.
set_load 0.02 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# decision is the comparator, with no relation to clk, and lands on the
# first synchroniser flop only
set_false_path -from [get_ports decision]

# rst_n rises 200 ns after the supply, at any phase of clk. On the first edge
# after release only cycle[0] and the synchroniser move, so a flop that sees
# the release one edge late delays the search by a cycle and does no harm.
set_false_path -from [get_ports rst_n]

# cal_en is strapped before power-up and never changes while clk runs
set_false_path -from [get_ports cal_en]
