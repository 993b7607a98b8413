current_design column_ctrl

# CLOCKS
create_clock -name clk -period 1000 [get_ports clk]

# EVAL is high for 8 us of every 10 us, and the test sequencer counts its falling edges.
create_clock -name eval -period 10000 -waveform {0 8000} [get_ports eval]

# The chip's logic launches EVAL from a rising edge of clk like every other input, 1 to 5 ns after
# it. EVAL takes the early end as source latency, and the 4 ns spread is uncertainty between the two
# clocks only, because STA would also apply a latency range between the launch and the capture of
# one EVAL edge. The sequencer's counter then failed hold against itself by 3.8 ns.
set_clock_latency -source 1 [get_clocks eval]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -setup 4.2 -from [get_clocks eval] -to [get_clocks clk]
set_clock_uncertainty -hold 4.05 -from [get_clocks clk] -to [get_clocks eval]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# INPUTS
set data_inputs [get_ports {rst_n test we waddr[*] wdata act0}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -min 1 $data_inputs
set_input_delay -clock clk -max 5 $data_inputs

# POWER-DOWN
# PD comes from the chip's power control with no relation to either clock, and TEST moves only in
# the long reset phases, far from EVAL's edges. Neither is timed into the power-down latch, where
# STA would otherwise let a TEST edge borrow through the open latch from EVAL's fall to the next
# clk edge.
set_false_path -from [get_ports pd]
set_false_path -from [get_ports test] -through [get_pins pd_latch/D]

# RESET RELEASE
# RST_N is released, and TEST moves, in a reset phase with clk running, many clk cycles from EVAL's
# next edge. Their release into the sequencer's counter and the power-down latch is therefore not
# checked for removal against an EVAL edge launched from the same clk edge. Recovery is still timed.
set_false_path -hold -from [get_ports {rst_n test}] -to [get_clocks eval]

# OUTPUTS
# Wordlines and analog switches have no register behind them. They are given 10 ns of the cycle.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
