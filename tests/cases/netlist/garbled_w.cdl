* case: w=abc, a width that is not a number; must fail.
.SUBCKT garbled_w A Y VGND VNB
MMN0 Y A VGND VNB nfet_01v8 m=1 w=abc l=0.15 mult=1
.ENDS
