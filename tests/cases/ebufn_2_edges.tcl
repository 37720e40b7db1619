read_liberty $::env(OPAL_LIBERTY)
read_verilog $::env(OPAL_VERILOG)
link_design ebufn_2_top

set_input_transition 0.05 [all_inputs]
set_load $::env(OPAL_LOAD) [get_ports z]

puts "== edges"
report_edges -from [get_pins u1/TE_B] -to [get_pins u1/Z]
puts "== dcalc"
report_dcalc -from u1/A -to u1/Z -digits 6
