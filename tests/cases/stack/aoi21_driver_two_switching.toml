# Test case: prstk_aoi21_1's recipe with split footers at the rail end, the SLEEP_B driver's pull-up two pfets gated by SLEEP
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[function]
Y = "!((A1&A2)|B1)"

[stages]
outputs = ["Y"]

[sleep]
place = "rail"
split = true
w = 0.65
driver = "two_switching"
driver_w = 0.42

[standby]
vector = "000"
