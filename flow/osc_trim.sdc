# Constraints of the trim logic
current_design osc_trim

# The ring runs fastest at the top trial code, up to 1.45 times its rate at code 1000 (the bias mirror's
# range), and code 1000 runs at about 1.02 MHz at ss_cold, so we constrain osc at 1.5 MHz, not 1 MHz.
create_clock -name osc -period 666.667 [get_ports osc]
set_clock_uncertainty -setup 1.0 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]

# The clock's own row allows osc edges of 3 ns, above the 2.51 ns that the slow Liberty characterises,
# so we time osc at 2.5 ns, above its slowest edge measured at the corners (2.29 ns at ss_cold).
set_input_transition 2.5 [get_ports osc]

# clk_ref only reaches the two synchronisers, so it is data of a virtual clock asynchronous to osc
create_clock -name clk_ref -period 30517.578
set_input_delay 0.0 -clock clk_ref [get_ports clk_ref]
set_clock_groups -asynchronous -group [get_clocks osc] -group [get_clocks clk_ref]
set_input_transition 2.0 [get_ports clk_ref]

# rst_n is asserted asynchronously and released through its own synchroniser
set_false_path -from [get_ports rst_n]
set_input_transition 2.0 [get_ports rst_n]

# static code pins into the bias mirror, buffered by sg13g2_buf_1
set_output_delay 0.0 -clock osc [all_outputs]
set_load 0.005 [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
