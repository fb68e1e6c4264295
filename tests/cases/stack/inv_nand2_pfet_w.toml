# Test case: the two-stage core's recipe, footers of W 0.65 um and headers of W 1 um
cell = "inv_nand2"
inputs = ["A", "B"]
outputs = ["Y"]

[stages]
outputs = ["Y", "an"]

[sleep]
place = "rail"
split = false
w = 0.65
pfet_w = 1.0
driver_w = 0.42

[standby]
vector = "11"
