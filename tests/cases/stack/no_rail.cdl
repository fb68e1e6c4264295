* Test case: a NAND2 core whose pull-down ends on VGN, not VGND: the stage has no path to a rail
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B VGN VNB nfet_01v8 w=0.65 l=0.15
MPA Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
