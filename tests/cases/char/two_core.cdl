* case_two_1 core: XN = !A, YN = !(A&B), two stages side by side, for the tests of prstk-char measure
.SUBCKT case_two_1 A B VGND VNB VPB VPWR XN YN
MNX XN A VGND VNB nfet_01v8 w=0.65 l=0.15
MPX XN A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNYA YN A ym VNB nfet_01v8 w=0.65 l=0.15
MNYB ym B VGND VNB nfet_01v8 w=0.65 l=0.15
MPYA YN A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPYB YN B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
