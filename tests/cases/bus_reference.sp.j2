* sg13g2_inv_1 driving a net shared with released sg13g2_ebufn_2 outputs, or a lumped capacitor in their place
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-5

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin in 0 pwl(0 {{ start }} {{ edge_start }} {{ start }} {{ edge_end }} {{ end }})
xdriver z in vdd vss sg13g2_inv_1
{% if lumped is none -%}
va a 0 {{ a }}
vte te 0 {{ vdd }}
{% for index in range(count) -%}
xbus{{ index }} z a te vdd vss sg13g2_ebufn_2
{% endfor -%}
{% else -%}
cbus z 0 {{ lumped }}
{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(in) v(z)
quit
.endc
.end
