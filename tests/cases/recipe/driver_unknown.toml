# Test case: a recipe naming a SLEEP_B driver form that prstk-stack does not draw
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
driver = "three_switching"
[standby]
vector = "000"
