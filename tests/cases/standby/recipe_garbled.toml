# a recipe whose standby vector is no string of bits
cell = "case_a21"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[standby]
vector = "0x0"
