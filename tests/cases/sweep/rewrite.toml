# Test case: a recipe whose [standby] vector the sweep writes.
# vector = "111" in this comment is not the line.
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[function]
Y = "!((A1&A2)|B1)"

[standby]
  vector  =  "000"   # the footer vector of least leakage

[layout]
min_sites = 8
