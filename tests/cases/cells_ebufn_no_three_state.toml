# sg13g2_ebufn_2 without its three_state expression
[cell.sg13g2_ebufn_2]
pins = ["Z", "A", "TE_B", "VDD", "VSS"]
inputs = ["A", "TE_B"]
output = "Z"
function = "A"
built = true
