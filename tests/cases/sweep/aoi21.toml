# Test case: the AOI21 recipe, a single-stage cell, footer-side
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[function]
Y = "!((A1&A2)|B1)"

[stages]
outputs = ["Y"]

[standby]
vector = "000"
