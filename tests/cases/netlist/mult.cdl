* case: m and mult; m=1 mult=1 is accepted (cell m1), m=2 (cell m2) and mult=2 (cell mult2) must fail.
.SUBCKT m1 A Y VGND VNB
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS
.SUBCKT m2 A Y VGND VNB
MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.42 l=0.15 mult=1
.ENDS
.SUBCKT mult2 A Y VGND VNB
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=2
.ENDS
