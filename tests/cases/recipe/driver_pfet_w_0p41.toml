# Test case: a recipe whose SLEEP_B driver pfet W is 0.41 um, one step under the least
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
driver_pfet_w = 0.41
[standby]
vector = "000"
