# fixture chains of one cell, each timed from its source port to its end port
{% for path in libraries -%}
read_liberty {{ path }}
{% endfor -%}
read_verilog {{ verilog }}
link_design {{ top }}

{% if not defaults -%}
# a default group stands for its when groups, so it is left out where case analysis picks one of them
set sta_cond_default_arcs_enabled 0
{% endif -%}

{% for port in sources -%}
set_input_transition {{ slew }} [get_ports {{ port }}]
{% endfor -%}
{% for port in ends -%}
set_load 0 [get_ports {{ port }}]
{% endfor -%}
{% for port, level in cases -%}
set_case_analysis {{ level }} [get_ports {{ port }}]
{% endfor %}
# a held pin never switches, so its arcs must not lend the output their slew
{% for instance, pin, output in disables -%}
set_disable_timing -from {{ pin }} -to {{ output }} [get_cells {{ instance }}]
{% endfor %}
{% for path in paths -%}
puts "opal path {{ loop.index0 }} begin"
report_checks -unconstrained -{{ path.edge }}_from [get_ports {{ path.source }}] -to [get_ports {{ path.end }}] -format full -fields {slew cap input_pins} -digits 6
puts "opal path {{ loop.index0 }} end"
{% endfor -%}
