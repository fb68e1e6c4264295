* case: a garbled device line with three nodes and no model ("MX1 a b c"); must fail.
.SUBCKT garbled_ports a b c
MX1 a b c
.ENDS
