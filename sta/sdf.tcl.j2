# the adder's SDF read back onto its netlist
{% for path in libraries -%}
read_liberty {{ path }}
{% endfor -%}
read_verilog {{ verilog }}
link_design {{ top }}
read_sdf {{ sdf }}
report_annotated_delay
