* Test case: a two-stage core, an inverter driving a NAND2, Y = !(!A&B)
.SUBCKT inv_nand2 A B VGND VNB VPB VPWR Y
MNI an A VGND VNB nfet_01v8 w=0.42 l=0.15
MPI an A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNA Y an n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y an VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
