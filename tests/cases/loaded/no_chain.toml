# prstk_ha_1 without a [chain] table, written for the tests of prstk-char loaded
cell = "prstk_ha_1"
inputs = ["A", "B"]
outputs = ["COUT", "SUM"]

[function]
COUT = "A&B"
SUM = "A^B"

[stages]
outputs = ["n1", "COUT", "n2", "SUM"]

[sleep]
place = "rail"
w = 0.65
pfet_w = 1.0

[standby]
vector = "00"
