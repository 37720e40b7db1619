* sg13g2_ebufn_2 at a fixed fine time step: one edge of TE_B, or a source on Z
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-5

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
va a 0 {{ a }}
vte te 0 {{ te }}
xdut z a te vdd vss sg13g2_ebufn_2
{% if z is not none -%}
vz z 0 {{ z }}
{% else -%}
cload z 0 {{ load }}
{% endif -%}
{% if initial is not none -%}
.ic v(z)={{ initial }}
{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(te) v(z){% if z is not none %} i(vz){% endif %}
quit
.endc
.end
