* second calculation for the playback tests: a source into a receiver chain of two copies of a
* one-input cell, optionally behind a cell under test, with a fixed fine step; the crossings are
* found by the test from the written waveform
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-4

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vsrc src 0 pwl({{ pwl }})
{% if cut %}xcut net src vdd vss {{ cell }}
{% else %}rsrc src net 1e-3
{% endif -%}
xrcv rcv net vdd vss {{ cell }}
xmore end rcv vdd vss {{ cell }}
{% if extra %}cextra net 0 {{ extra }}
{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(src) v(net) v(rcv)
quit
.endc
.end
