# Test case: the shared-rail core's recipe, split at the rail end, Y resting at 1
cell = "shared_rail"
inputs = ["A1", "A2", "B1", "C"]
outputs = ["Y"]

[stages]
outputs = ["Y"]

[sleep]
place = "rail"
split = true

[standby]
vector = "0000"
