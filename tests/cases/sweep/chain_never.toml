# Test case: a stand-in chained inverter. Y drives the next cell's A, and Y is never A, so no
# chain of it holds any vector.
cell = "chain_inverter"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"

[chain]
Y = "A"

[standby]
vector = "0"
