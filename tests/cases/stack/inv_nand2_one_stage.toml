# Test case: the two-stage core's recipe with the inverter's stage left out of [stages]
cell = "inv_nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[standby]
vector = "11"
