[cell.sg13g2_IOPadIn]
library = "sg13g2_io"
pins = ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"]
inputs = ["pad"]
output = "p2c"
function = "pad"
supplies = {pad = ["iovdd", 0], p2c = ["vdd", "vss"]}
