* sg13g2_inv_1 with 1 Gohm in series with its output: the DC levels are those of the kit
* cell, but no transient of the deck is long enough for Y to cross
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 core A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 core A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
RSLOW core Y 1G
.ends
