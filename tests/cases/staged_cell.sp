* a two-stage cell written flat, for the staging test: net n1 drives gates, the stack node n3 drives none
.subckt opal_staged Y A B VDD VSS
XN0 n1 A n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1 n3 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 n1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP1 n1 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 Y n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 Y n1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
