# pin B is missing from the subcircuit pin order
[cell.sg13g2_nand2_1]
pins = ["Y", "A", "VDD", "VSS"]
inputs = ["A", "B"]
output = "Y"
function = "!(A&B)"
