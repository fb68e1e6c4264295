# case_two_1: two outputs, B switches YN only
cell = "case_two_1"
inputs = ["A", "B"]
outputs = ["XN", "YN"]

[function]
XN = "!A"
YN = "!(A&B)"

[stages]
outputs = ["XN", "YN"]

[sleep]
place = "output"
split = false
w = 0.42
driver_w = 0.42

[standby]
vector = "00"
