* two sg13g2_ebufn_2 on one net, one enabled while the other is released, into an sg13g2_inv_1
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-5

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin in 0 pwl(0 {{ start }} {{ edge_start }} {{ start }} {{ edge_end }} {{ end }})
* u1 drives z high while in is low, u2 drives it low while in is high
xu1 z vdd in vdd vss sg13g2_ebufn_2
xflip teb in vdd vss sg13g2_inv_1
xu2 z 0 teb vdd vss sg13g2_ebufn_2
{% if third is not none -%}
* a third output on the net, released throughout
xu3 z {{ third }} vdd vdd vss sg13g2_ebufn_2
{% endif -%}
cwire z 0 {{ wire }}
xreceiver out z vdd vss sg13g2_inv_1
cout out 0 {{ load }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata wave.txt v(in) v(out)
quit
.endc
.end
