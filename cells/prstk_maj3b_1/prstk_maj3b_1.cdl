* prstk_maj3b_1: made by prstk-stack from cells/prstk_maj3b_1/core.cdl and cells/prstk_maj3b_1/recipe.toml; do not edit.
* Standby vector A B C = 000, from the recipe.
* Stage Y rests at 1: sleep nfet MNS at the output end of its pull-down, W 0.42 um.
* SLEEP_B driver MPSW MPON MNDRV, W 0.42 um.
.SUBCKT prstk_maj3b_1 A B C SLEEP VGND VNB VPB VPWR Y
MNA1 sleep_n A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB1 n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MNC sleep_n C n2 VNB nfet_01v8 w=0.65 l=0.15
MNA2 n2 A VGND VNB nfet_01v8 w=0.65 l=0.15
MNB2 n2 B VGND VNB nfet_01v8 w=0.65 l=0.15
MNS Y SLEEP_B sleep_n VNB nfet_01v8 w=0.42 l=0.15
MPA1 Y A p1 VPB pfet_01v8_hvt w=1 l=0.15
MPB1 p1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPC Y C p2 VPB pfet_01v8_hvt w=1 l=0.15
MPA2 p2 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB2 p2 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
