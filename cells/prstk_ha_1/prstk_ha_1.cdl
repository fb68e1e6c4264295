* prstk_ha_1: made by prstk-stack from cells/prstk_ha_1/core.cdl and cells/prstk_ha_1/recipe.toml; do not edit.
* Standby vector A B = 00, from the recipe.
* Stage n1 rests at 1: sleep nfet MNS_n1 at the rail end of its pull-down, W 0.65 um.
* Stage COUT rests at 0: sleep pfet MPS_COUT at the rail end of its pull-up, W 1 um.
* Stage n2 rests at 1: sleep nfet MNS_n2 at the rail end of its pull-down, W 0.65 um.
* Stage SUM rests at 0: sleep pfet MPS_SUM at the rail end of its pull-up, W 1 um.
* SLEEP_B driver MPSW MPON MNDRV, W 0.42 um.
.SUBCKT prstk_ha_1 A B SLEEP VGND VNB VPB VPWR COUT SUM
MN1A n1 A n1m VNB nfet_01v8 w=0.65 l=0.15
MN1B n1m B sleep_n_n1 VNB nfet_01v8 w=0.65 l=0.15
MNS_n1 sleep_n_n1 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MP1A n1 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP1B n1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNC COUT n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPC COUT n1 sleep_p_COUT VPB pfet_01v8_hvt w=1 l=0.15
MPS_COUT sleep_p_COUT SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN2A n2 A n2m VNB nfet_01v8 w=0.65 l=0.15
MN2B n2 B n2m VNB nfet_01v8 w=0.65 l=0.15
MN2C n2m n1 sleep_n_n2 VNB nfet_01v8 w=0.65 l=0.15
MNS_n2 sleep_n_n2 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MP2C n2 n1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP2A n2 A n2p VPB pfet_01v8_hvt w=1 l=0.15
MP2B n2p B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNSUM SUM n2 VGND VNB nfet_01v8 w=0.65 l=0.15
MPSUM SUM n2 sleep_p_SUM VPB pfet_01v8_hvt w=1 l=0.15
MPS_SUM sleep_p_SUM SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
