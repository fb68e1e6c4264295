* Test case: Y = !((A&B)|(C&D)), whose pull-down branches share no first letter of their gate nets
.SUBCKT aoi22 A B C D VGND VNB VPB VPWR Y
MNA Y A na VNB nfet_01v8 w=0.65 l=0.15
MNB na B VGND VNB nfet_01v8 w=0.65 l=0.15
MNC Y C nc VNB nfet_01v8 w=0.65 l=0.15
MND nc D VGND VNB nfet_01v8 w=0.65 l=0.15
MPA pu A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB pu B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPC Y C pu VPB pfet_01v8_hvt w=1 l=0.15
MPD Y D pu VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
