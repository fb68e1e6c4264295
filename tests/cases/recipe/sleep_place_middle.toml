# Test case: a recipe whose sleep place is neither rail nor output
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
place = "middle"
[standby]
vector = "000"
