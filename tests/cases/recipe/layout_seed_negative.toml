# a recipe whose [layout] seed is negative
cell = "prstk_aoi21_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[standby]
vector = "000"

[layout]
seed = -1
