* single edge of one cell at a fixed fine time step
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-5

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin in 0 pwl(0 {{ start }} {{ edge_start }} {{ start }} {{ edge_end }} {{ end }})
{% for name, level in side -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level }}
{% endfor -%}
xdut {{ ports }} {{ cell }}
cload out 0 {{ load }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(in) v(out)
quit
.endc
.end
