* Placement benchmark case: a mirror majority gate Y = !((A&B)|(A&C)|(B&C)) with one footer at the
* rail end and the SLEEP_B driver (14 devices).
.SUBCKT bench_maj3 A B C SLEEP VGND VNB VPB VPWR Y
MNA1 Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB1 n1 B sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNC Y C n2 VNB nfet_01v8 w=0.65 l=0.15
MNA2 n2 A sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNB2 n2 B sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNS sleep_n SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA1 Y A p1 VPB pfet_01v8_hvt w=1 l=0.15
MPB1 p1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPC Y C p2 VPB pfet_01v8_hvt w=1 l=0.15
MPA2 p2 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB2 p2 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
