# Test case: a recipe whose [sleep] holds a key the reader does not know
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
place = "rail"
length = 0.15
[standby]
vector = "000"
