current_design gusq_seq

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# bench sources, 100 ps edges
set_input_transition 0.1 [all_inputs]

# en is launched from a falling edge and may not change from 0.2 ns before
# to 1 ns after a rising edge; the two delays are the ends of that window
set en_late [expr {$clk_period / 2 - 0.2}]
set en_early [expr {1.0 - $clk_period / 2}]
set_input_delay -clock clk -clock_fall -max $en_late [get_ports en]
set_input_delay -clock clk -clock_fall -min $en_early [get_ports en]

# pwr_on within 1 ns of en; a path delay from a port counts en's input delay
set_output_delay -clock clk -max 0.0 [get_ports pwr_on]
set_max_delay [expr {$en_late + 1.0}] -from [get_ports en] -to [get_ports pwr_on]

# ready at 99 ns after an en 1 ns past an edge leaves 1 ns from clk to the pins
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports {buf_on ready}]
set_output_delay -clock clk -min 0.0 [get_ports {buf_on ready}]

# header gate, four buffer enables, ready input
set_load 0.020 [get_ports pwr_on]
set_load 0.020 [get_ports buf_on]
set_load 0.010 [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
