* case: W = 0.41 um, just under the 0.42 um limit; MMNA0 must be refused with an error naming it.
.SUBCKT w_0p41 A Y VGND VNB VPB VPWR
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMNA0 Y A VGND VNB nfet_01v8 m=1 w=0.41 l=0.15 mult=1
.ENDS
