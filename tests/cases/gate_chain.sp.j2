* a chain of the kit's cells at a fixed fine step, driven by a ramp from its operating point
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-5

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin n0 0 pwl(0 {{ start }} {{ edge_start }} {{ start }} {{ edge_end }} {{ end }})
{% for line in instances -%}
{{ line }}
{% endfor -%}
{% if end_cap -%}
cend {{ last }} 0 {{ end_cap }}
{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(n0) v({{ last }})
quit
.endc
.end
