current_design cal_sar

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# trim, dtrim, cal, done and on switch the DACs, the threshold gate and the
# channel. The analog path settles over the rest of a trial, so the pins are
# only held to one period.
set_load 0.02 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# decision and detect are comparators, with no relation to clk, and each
# lands on the first flop of its own synchroniser only
set_false_path -from [get_ports decision]
set_false_path -from [get_ports detect]

# en is the chip's asynchronous enable and passes to on through one gate
set_false_path -from [get_ports en]

# rst_n rises 200 ns after the supply, at any phase of clk. On the first edge
# after release only cycle[0] and the synchronisers move, so a flop that sees
# the release one edge late delays the search by a cycle and does no harm.
set_false_path -from [get_ports rst_n]

# cal_en is strapped before power-up and never changes while clk runs
set_false_path -from [get_ports cal_en]
