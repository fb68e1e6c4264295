# Test case: a recipe whose chain maps Y to CI, an input the recipe lacks
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[chain]
Y = "CI"
[standby]
vector = "000"
