* Test case: a NAND2 core whose inner node is already called sleep_n, the name of the net prstk-stack adds
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MNA Y A sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNB sleep_n B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
