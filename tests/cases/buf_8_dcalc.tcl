read_liberty $::env(OPAL_LIBERTY)
read_verilog $::env(OPAL_VERILOG)
link_design buf_8_top

set_input_transition $::env(OPAL_SLEW) [get_ports a]
set_load $::env(OPAL_LOAD) [get_ports x]

report_dcalc -from u1/A -to u1/X -digits 6
