# C1 written as an AND term where the cell ORs it, so the netlist disagrees when C1 is high alone
[cell.sg13g2_a221oi_1]
pins = ["Y", "A1", "A2", "B1", "B2", "C1", "VDD", "VSS"]
inputs = ["A1", "A2", "B1", "B2", "C1"]
output = "Y"
function = "!((A1&A2)|(B1&B2&C1))"
built = true
