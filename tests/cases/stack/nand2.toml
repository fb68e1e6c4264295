# Test case: a NAND2 core's recipe, for the refused cores
cell = "nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[sleep]
place = "rail"
split = false

[standby]
vector = "11"
