# Test case: the two-stage core's recipe, sleep devices at the rail end, one a stage
cell = "inv_nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y", "an"]

[sleep]
place = "rail"
split = false
w = 0.65
driver_w = 0.42

[standby]
vector = "11"
