# a recipe without a standby vector; the one in [layout] does not count
cell = "case_a21"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[layout]
vector = "000"

[standby]
