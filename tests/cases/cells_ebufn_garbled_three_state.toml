# sg13g2_ebufn_2 whose three_state expression names a pin it does not have
[cell.sg13g2_ebufn_2]
pins = ["Z", "A", "TE_B", "VDD", "VSS"]
inputs = ["A", "TE_B"]
output = "Z"
function = "A"
three_state = "EN"
built = true
