* prstk_maj3b_1 core: Y = !((A&B)|(A&C)|(B&C)), the mirror carry gate without sleep devices
* nfet_01v8 pull-down W 0.65 um, pfet_01v8_hvt pull-up W 1.0 um (the kit's hd sizes for a 1x gate), L 0.15 um.
* prstk-stack adds the sleep devices and the SLEEP_B driver (build/cdl/prstk_maj3b_1.cdl).
.SUBCKT prstk_maj3b_1 A B C VGND VNB VPB VPWR Y
MNA1 Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB1 n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MNC Y C n2 VNB nfet_01v8 w=0.65 l=0.15
MNA2 n2 A VGND VNB nfet_01v8 w=0.65 l=0.15
MNB2 n2 B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA1 Y A p1 VPB pfet_01v8_hvt w=1 l=0.15
MPB1 p1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPC Y C p2 VPB pfet_01v8_hvt w=1 l=0.15
MPA2 p2 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB2 p2 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
