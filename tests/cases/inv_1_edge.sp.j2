* sg13g2_inv_1 reference edge at a fixed fine time step
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin in 0 pwl(0 {{ start }} {{ edge_start }} {{ start }} {{ edge_end }} {{ end }})
xdut out in vdd vss sg13g2_inv_1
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
