* case: a device line with no w=; must fail.
.SUBCKT no_w A Y VGND VNB
MMN0 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS
