* prstk_aoi21_1: Y = !((A1&A2)|B1), with a sleep nfet at the rail end of each branch of the pull-down.
* The LVS schematic, written here for now; the stack inserter (prstk-stack) makes it in the next issue.
* AOI21 gate: nfet_01v8 pull-down W 0.65 um, pfet_01v8_hvt pull-up W 1.0 um (the sizes of sky130_fd_sc_hd__a21oi_1).
* Split footer: one sleep nfet a branch, gate SLEEP_B, W 0.65 um, between the branch and VGND, so that each
* branch's inner node (sleep_na, sleep_nb) is shared diffusion with no contact.
* SLEEP_B driver: the switching pfet (gate SLEEP) over an always-on pfet (gate VGND), and an nfet pull-down
* (gate SLEEP); all W 0.42 um.
* Bodies: every pfet on VPB, every nfet on VNB. L = 0.15 um throughout.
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
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
