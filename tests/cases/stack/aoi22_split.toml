# Test case: the AOI22 core's recipe, one footer a branch at the rail end, Y resting at 1
cell = "aoi22"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[sleep]
place = "rail"
split = true

[standby]
vector = "0000"
