* case: a device line with five nodes before the model (port count other than four); must fail.
.SUBCKT five_ports a b c d e
MX1 a b c d e nfet_01v8 w=0.42 l=0.15
.ENDS
