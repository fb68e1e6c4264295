# Test case: the vector in an inline table, which the sweep does not rewrite
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
standby = { vector = "000" }
