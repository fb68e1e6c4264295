# Test case: a recipe whose vector is not binary
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[standby]
vector = "0x0"
