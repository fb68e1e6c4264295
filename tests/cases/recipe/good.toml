# Test case: a recipe for the AOI21 test cell
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[standby]
vector = "000"
