current_design nitvox_sar

# 50 kHz calibration clock from the host
create_clock -name clk -period 20000 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# host edges are 5 ns from 0 to 100%, which is 3 ns from 20 to 80%
set_input_transition 3.0 [get_ports {CLK RST_N}]

# DEC comes from the down-shifter, a small hv inverter on VDDL
set_input_transition 2.0 [get_ports DEC]

# each output drives one up-shifter input (about 20 fF of hv gate) and its wire
set_load 0.03 [all_outputs]

# DEC is launched by the strobe that this clock raised and is read one period later.
# Half the period goes to the strobe shifter, the comparator and the down-shifter, and
# DEC can move no sooner than 2 ns after the edge.
set_input_delay -clock clk -max 10000 [get_ports DEC]
set_input_delay -clock clk -min 2.0 [get_ports DEC]

# STROBE, TRIM and DONE have the other half to reach the comparator, the DAC and the host
set_output_delay -clock clk -max 10000 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RST_N is asynchronous to CLK by design and only clears the two synchroniser flops,
# whose output run clears the search flops and is timed for recovery and removal as usual.
# The release of RST_N into the synchroniser is bounded in delay instead of being checked
# against the clock, and its removal check is dropped. The input delay only names the clock
# for the bound.
set_input_delay -clock clk 0.0 [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
