* second calculation for the sensitivity test: a plain chain of copies of a one-input inverting
* cell (shaping copies, driver, cell under test, receiver, one more) on one supply, a ramp into the
* first, a fixed fine step; the crossings at the cell under test's own nets are found by the test
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-4

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vsrc src 0 pwl(0 {{ first }} {{ start }} {{ first }} {{ start + ramp }} {{ last }})
{% for k in range(shapers, 0, -1) -%}
xshape{{ k }} s{{ k }} {{ "src" if k == shapers else "s" ~ (k + 1) }} vdd vss {{ cell }}
{% endfor -%}
xdrv in {{ "s1" if shapers else "src" }} vdd vss {{ cell }}
xcut net in vdd vss {{ cell }}
xrcv rcv net vdd vss {{ cell }}
xmore end rcv vdd vss {{ cell }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(in) v(net)
quit
.endc
.end
