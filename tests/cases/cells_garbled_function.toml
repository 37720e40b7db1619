# the function has an operator with no right operand
[cell.sg13g2_nand2_1]
pins = ["Y", "A", "B", "VDD", "VSS"]
inputs = ["A", "B"]
output = "Y"
function = "!(A&)"
