[corner.sf_1p2V_3p3V_25C]
library = "sg13g2_io"
section = "mos_sf"
process = "sf"
vdd = 1.20
vddio = 3.3
temp = 25
header_from = "typ_1p2V_3p3V_25C"
