# Test case: a recipe whose SLEEP_B driver form is a number
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
driver = 2
[standby]
vector = "000"
