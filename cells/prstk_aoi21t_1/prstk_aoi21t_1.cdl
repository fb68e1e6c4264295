* prstk_aoi21t_1: made by prstk-stack from cells/prstk_aoi21t_1/core.cdl and cells/prstk_aoi21t_1/recipe.toml; do not edit.
* Standby vector A1 A2 B1 = 000, from the recipe.
* Stage Y rests at 1: sleep nfet MNS at the output end of its pull-down, W 0.42 um.
* SLEEP_B driver MPSW MPON MNDRV, W 0.42 um.
.SUBCKT prstk_aoi21t_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
MNA1 sleep_n A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNB1 sleep_n B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MNS Y SLEEP_B sleep_n VNB nfet_01v8 w=0.42 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
