# Test case: a NAND2 core's recipe with no [stages] list
cell = "nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[standby]
vector = "11"
