* Test case: prstk_aoi21_1 with one sleep nfet a branch at the output end, the result prstk-stack must give, written by hand.
.SUBCKT prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
MNSA Y SLEEP_B sleep_na VNB nfet_01v8 w=0.65 l=0.15
MNA1 sleep_na A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNSB Y SLEEP_B sleep_nb VNB nfet_01v8 w=0.65 l=0.15
MNB1 sleep_nb B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
