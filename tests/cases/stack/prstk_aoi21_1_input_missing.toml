# Test case: prstk_aoi21_1's recipe with an input C that the core lacks
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1", "C"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[standby]
vector = "0000"
