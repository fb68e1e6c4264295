# Test case: the shared-rail core's recipe, one footer at the rail end, Y resting at 1
cell = "shared_rail"
inputs = ["A1", "A2", "B1", "C"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[sleep]
place = "rail"
split = false

[standby]
vector = "0000"
