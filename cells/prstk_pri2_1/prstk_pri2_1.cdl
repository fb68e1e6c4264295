* prstk_pri2_1: made by prstk-stack from cells/prstk_pri2_1/core.cdl and cells/prstk_pri2_1/recipe.toml; do not edit.
* Standby vector REQ BLKI = 00, from the recipe.
* Stage rn rests at 1: sleep nfet MNS_rn at the rail end of its pull-down, W 0.65 um.
* Stage GNT rests at 0: sleep pfet MPS_GNT at the rail end of its pull-up, W 1 um.
* Stage ob rests at 1: sleep nfet MNS_ob at the rail end of its pull-down, W 0.65 um.
* Stage BLKO rests at 0: sleep pfet MPS_BLKO at the rail end of its pull-up, W 1 um.
* SLEEP_B driver MPSW MPON MNDRV, W 0.42 um.
.SUBCKT prstk_pri2_1 REQ BLKI SLEEP VGND VNB VPB VPWR BLKO GNT
MNR rn REQ sleep_n_rn VNB nfet_01v8 w=0.65 l=0.15
MNS_rn sleep_n_rn SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPR rn REQ VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNG1 GNT rn VGND VNB nfet_01v8 w=0.65 l=0.15
MNG2 GNT BLKI VGND VNB nfet_01v8 w=0.65 l=0.15
MPG1 GNT rn pg VPB pfet_01v8_hvt w=1 l=0.15
MPG2 pg BLKI sleep_p_GNT VPB pfet_01v8_hvt w=1 l=0.15
MPS_GNT sleep_p_GNT SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNO1 ob REQ sleep_n_ob VNB nfet_01v8 w=0.65 l=0.15
MNO2 ob BLKI sleep_n_ob VNB nfet_01v8 w=0.65 l=0.15
MNS_ob sleep_n_ob SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPO1 ob REQ po VPB pfet_01v8_hvt w=1 l=0.15
MPO2 po BLKI VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNB BLKO ob VGND VNB nfet_01v8 w=0.65 l=0.15
MPB BLKO ob sleep_p_BLKO VPB pfet_01v8_hvt w=1 l=0.15
MPS_BLKO sleep_p_BLKO SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
