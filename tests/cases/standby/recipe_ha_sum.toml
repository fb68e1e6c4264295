# prstk_ha_1's recipe with SUM inverted, so that SUM rests off its function at 00
cell = "prstk_ha_1"
inputs = ["A", "B"]
outputs = ["COUT", "SUM"]

[function]
COUT = "A&B"
SUM = "!(A^B)"

[standby]
vector = "00"
