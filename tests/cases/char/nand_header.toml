# case_nand_1: one stage resting at 0, so its sleep device is a pfet header
cell = "case_nand_1"
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!(A&B)"

[stages]
outputs = ["Y"]

[standby]
vector = "11"
