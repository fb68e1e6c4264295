# Test case: a NAND2 core's recipe whose [stages] names n1, which is no stage output
cell = "nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y", "n1"]

[standby]
vector = "11"
