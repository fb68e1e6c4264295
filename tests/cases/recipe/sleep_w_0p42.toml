# Test case: a recipe whose sleep W and driver W are 0.42 um, the least
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
w = 0.42
driver_w = 0.42
[standby]
vector = "000"
