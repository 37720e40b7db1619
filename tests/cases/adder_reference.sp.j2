* second calculation for the carry path test: the mapped adder with its other inputs held and one edge
* on cin from its DC state, at a fixed fine step; the crossings are found by the test
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-4

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vcin cin 0 pwl({{ pwl }})
{% for node, level in held.items() -%}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor -%}
ccout cout 0 {{ load }}
{{ netlist_text }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(cin) v(cout)
quit
.endc
.end
