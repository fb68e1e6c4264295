* Test case: prstk_aoi21_1 with split footers at the rail end and two switching pfets in the SLEEP_B driver, the result prstk-stack must give.
.SUBCKT prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 sleep_na VNB nfet_01v8 w=0.65 l=0.15
MNSA sleep_na SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 sleep_nb VNB nfet_01v8 w=0.65 l=0.15
MNSB sleep_nb SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPSW2 SLEEP_B SLEEP sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
