# Test case: a recipe whose SLEEP_B driver pfet W is 0.42 um, the least
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
[sleep]
driver = "inverter"
driver_w = 0.5
driver_pfet_w = 0.42
[standby]
vector = "000"
