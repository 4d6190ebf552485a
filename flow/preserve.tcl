# supplies first: global_connect skips a cell once it is dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# the gate stays alone on clk, so that nothing ahead of it toggles in sleep
set_dont_touch [get_cells {clock_gate power_driver buffer_driver}]
set_dont_touch [get_nets clk]
