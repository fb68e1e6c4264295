# Test case: a recipe whose function (a NAND3) is not the AOI21 core's
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[function]
Y = "!(A1&A2&B1)"

[standby]
vector = "000"
