* prstk_aoi21_1: Y = !((A1&A2)|B1), with a sleep nfet at the rail end of the pull-down.
* The LVS schematic, written here for now; the stack inserter (prstk-stack) makes it in the next issue.
* AOI21 gate: nfet_01v8 pull-down W 0.65 um, pfet_01v8_hvt pull-up W 1.0 um (the sizes of sky130_fd_sc_hd__a21oi_1).
* Sleep nfet: between the pull-down's common source (sleep_n) and VGND, gate SLEEP_B, W 0.65 um.
* SLEEP_B driver (architecture, section 1): the switching pfet (gate SLEEP) over an always-on pfet
* (gate VGND), and an nfet pull-down (gate SLEEP); all W 0.42 um.
* Bodies: every pfet on VPB, every nfet on VNB. L = 0.15 um throughout.
.SUBCKT prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 sleep_n VNB nfet_01v8 w=0.65 l=0.15
MNSLP sleep_n SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
