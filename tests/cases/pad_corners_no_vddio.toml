[corner.typ_1p2V_3p3V_25C]
library = "sg13g2_io"
section = "mos_tt"
process = "tt"
vdd = 1.20
temp = 25
shipped = "typ_1p2V_3p3V_25C"
