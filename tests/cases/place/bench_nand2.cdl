* Placement benchmark case: a NAND2 with a footer at the rail end and the SLEEP_B driver (8 devices).
.SUBCKT bench_nand2 A B SLEEP VGND VNB VPB VPWR Y
MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNS sleep_n SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
