* Test case: a NAND2 core whose inner node n1 drives a gate, so its stage has two outputs
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNX x n1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPX x n1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS
