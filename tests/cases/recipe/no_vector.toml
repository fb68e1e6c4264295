# Test case: a recipe with no vector
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[standby]
