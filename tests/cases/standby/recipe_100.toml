# a recipe whose standby vector holds A1 alone
cell = "case_a21"
inputs = ["A1", "A2", "B1"]  # in the vector's order
outputs = ["Y"]

[function]
Y = "!((A1&A2)|B1)"

[layout]
vector = "111"

[standby]
vector = "100"
