# the mapped adder's carry path in propagate mode, and its SDF
{% for path in libraries -%}
read_liberty {{ path }}
{% endfor -%}
read_verilog {{ verilog }}
link_design {{ top }}

# a default group stands for its when groups, so it is left out where case analysis picks one of them
set sta_cond_default_arcs_enabled 0

set_input_transition {{ slew }} [get_ports cin]
set_load {{ load }} [get_ports cout]
{% for port, level in cases -%}
set_case_analysis {{ level }} [get_ports {{ port }}]
{% endfor %}
puts "opal path 0 begin"
report_checks -unconstrained -rise_from [get_ports cin] -to [get_ports cout] -format full -fields {slew cap input_pins} -digits 6
puts "opal path 0 end"
puts "opal path 1 begin"
report_checks -unconstrained -fall_from [get_ports cin] -to [get_ports cout] -format full -fields {slew cap input_pins} -digits 6
puts "opal path 1 end"

write_sdf -no_timestamp {{ sdf }}
