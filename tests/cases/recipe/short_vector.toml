# Test case: a recipe whose vector is a bit short
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[standby]
vector = "00"
