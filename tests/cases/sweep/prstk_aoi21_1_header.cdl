* Test case: prstk_aoi21_1's header variant, for the vectors that rest Y at 0. Written here as a
* stand-in for prstk-stack's output: one pfet_01v8_hvt header, gate SLEEP, W 0.65 um, between
* VPWR and the pull-up, whose rail end is the one B1 pfet. No nfet sleep device, so no SLEEP_B driver.
.SUBCKT prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPSH sleep_p SLEEP VPWR VPB pfet_01v8_hvt w=0.65 l=0.15
MPB1 pu B1 sleep_p VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
