# function names C, which is not among the inputs
[cell.sg13g2_nand2_1]
pins = ["Y", "A", "B", "VDD", "VSS"]
inputs = ["A", "B"]
output = "Y"
function = "!(A&C)"
