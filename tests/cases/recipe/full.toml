# Test case: a recipe with every table, for the reader
cell = "prstk_pri2_1"
inputs = ["REQ", "BLKI"]
outputs = ["GNT", "BLKO"]

[function]
GNT = "REQ&!BLKI"
BLKO = "REQ|BLKI"

[stages]
outputs = ["GNT", "BLKO", "gnt_b", "blko_b"]

[sleep]
place = "output"
split = true
w = 0.5
driver_w = 0.45

[chain]
BLKO = "BLKI"

[standby]
vector = "01"

[layout]
min_sites = 6
seed = 5
