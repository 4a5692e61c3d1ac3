# Sequencer constraints for the OpenROAD flow and its timing at the slow and fast corners

current_design mf_seq

# Bench clock, 40 MHz
set clk_period 25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The gated clocks need no generated clock, because OpenSTA carries clk through each
# sg13g2_lgcp_1 from CLK to GCLK and checks its GATE against CLK.

# Drive and load, as in the whole circuit, where a kit sg13g2_buf_1 drives every input and every
# output feeds an mf_lsdrv input (about 3 fF of gates) over about 3 fF of route.
set data_inputs [get_ports {rst_n speed flip_en req_a req_b}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Switch lines and done drive level shifters, not registers. Each must settle within half a unit
# of the clock edge, so at least half of every one-unit gap has no switch closed.
set_output_delay -max [expr {$clk_period / 2.0}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# No input is synchronous to clk. The requests come from the rectifier latches at any clock phase
# and reach only the start flops and the gate latch of unit_gate. A request that meets the edge
# can only delay the start by one unit. rst_n is released while both gated clocks are stopped,
# because no latch can set while it is low, so it needs no recovery or removal check.
# speed and flip_en are static, and speed is sampled only by the first step edge of a flip.
# Each input keeps a bound on its own delay from the pin instead.
set_input_delay 0 -clock clk $data_inputs
set_max_delay 5 -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# Derates of the sign-off timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05
