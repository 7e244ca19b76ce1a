# nyacol logic constraints

set clk_period 200.0
set io_delay 40.0

# Define the 5 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Time the tester's inputs and outputs on clk
set tester_inputs [get_ports {rst_n start row[*] mode win_en win_signal[*] win_reset[*]}]
set_input_delay -max $io_delay -clock clk $tester_inputs
set_input_delay -min 0.0 -clock clk $tester_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Bound the comparator's path to the synchroniser
# The comparator switches at any time against clk, so it has no hold check. Its delay to the first
# stage is held to 10 ns, so that a crossing reaches the count within the two periods that the
# sequencer allows for the synchroniser.
set_input_delay 0.0 -clock clk [get_ports comparator]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports comparator]
set_false_path -hold -from [get_ports comparator]
