* sg13g2_buf_8 made of two calls to one inverter subcircuit, for the staging test
.subckt opal_inverter_stage Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_buf_8 X A VDD VSS
x1 net1 A VDD VSS opal_inverter_stage
x2 X net1 VDD VSS opal_inverter_stage
.ends
.subckt opal_unused_stage Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
