[cell.sg13g2_IOPadIn]
library = "sg13g2_io"
pins = ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"]
inputs = ["pad"]
output = "p2c"
function = "pad"
supplies = {pad = ["iovdd", "iovss"], p2c = ["vdd", "vss"]}
added_loads = [0.002, 0.0]
