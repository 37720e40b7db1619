read_liberty $::env(OPAL_LIBERTY)
read_liberty $::env(OPAL_RECEIVER)
read_verilog $::env(OPAL_VERILOG)
link_design ebufn_2_inv_top

set_input_transition $::env(OPAL_SLEW) [all_inputs]
set_load 0 [get_ports y]

report_dcalc -from u1/A -to u1/Z -digits 6
report_dcalc -from u2/A -to u2/Y -digits 6
