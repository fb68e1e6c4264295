# Test case: the two-stage core's recipe, sleep devices at the output end, one a branch
cell = "inv_nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y", "an"]

[sleep]
place = "output"
split = true
w = 0.65
driver_w = 0.42

[standby]
vector = "01"
