* Test case: Y = !(((A1&A2)|B1)&C), whose two pull-down branches share the rail-end nfet of C
.SUBCKT shared_rail A1 A2 B1 C VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 n0 VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 n0 VNB nfet_01v8 w=0.65 l=0.15
MNC n0 C VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
MPC Y C VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
