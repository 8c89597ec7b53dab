# mode_control in the SC filter, all times in ns

current_design mode_control

# 100 kHz clock, 1 ns edges as the filter receives it
create_clock -name clk -period 10000 [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# tester inputs
# The tester changes test_en and mode_in on falling clk edges, half a period ahead of the rising edge
# that samples them, so their budget counts from the falling edge.
set inputs [get_ports {test_en mode_in}]
set_input_delay -clock clk -clock_fall 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# mode lines into the clock generator
# Its flops re-time each line at the next rising clk edge, so the controller gets 9 us and 1 us is kept
# for the line and their set-up.
# The same edge must not take a new value. The retime_hold bench finds the latest change that it still
# takes 0.12 to 0.30 ns after clk rises at the pin over the corners, so the outputs must not move earlier
# than 0.5 ns.
set outputs [get_ports {hold ref_en ref_sel mux_en}]
set_output_delay -clock clk -max 1000 $outputs
set_output_delay -clock clk -min -0.5 $outputs

# 5 fF of wire and the flop's transmission gate
set_load 0.01 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
