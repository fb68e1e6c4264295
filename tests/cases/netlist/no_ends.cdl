* case: the subckt has no .ENDS; must fail.
.SUBCKT no_ends A Y VGND VNB VPB VPWR
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
