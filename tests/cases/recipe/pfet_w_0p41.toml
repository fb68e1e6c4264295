# Test case: a recipe whose pfet sleep W is 0.41 um, one step under the least
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
w = 0.65
pfet_w = 0.41
[standby]
vector = "000"
