# the NAND2 core of nand2_core.cdl with a [layout] seed, written for the placer's seed test
cell = "nand2_core"
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!(A&B)"

[standby]
vector = "00"

[layout]
seed = 7
