# Test case: a stand-in chained cell, one bit of a priority ripple. BLKO drives the next cell's
# BLKI, so a chain of it holds a vector only where BLKO rests at the vector's BLKI.
cell = "chain_cell"
inputs = ["REQ", "BLKI"]
outputs = ["GNT", "BLKO"]

[function]
GNT = "REQ&!BLKI"
BLKO = "REQ|BLKI"

[stages]
outputs = ["GNT", "BLKO"]

[chain]
BLKO = "BLKI"

[standby]
vector = "00"
