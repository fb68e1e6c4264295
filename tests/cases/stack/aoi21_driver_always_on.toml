# Test case: prstk_aoi21_1's recipe with split footers at the rail end, the always-on driver named, its pfets twice the nfet's W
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
driver = "always_on"
driver_w = 0.42
driver_pfet_w = 0.84

[standby]
vector = "000"
