* Test case: the two-stage core asleep at A B = 01, rail end, worked by hand: an rests at 1 (an nfet footer), Y at 0 (a pfet header).
.SUBCKT inv_nand2 A B SLEEP VGND VNB VPB VPWR Y
MNI an A sleep_n_an VNB nfet_01v8 w=0.42 l=0.15
MNS_an sleep_n_an SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPI an A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNA Y an n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y an sleep_p_Y VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B sleep_p_Y VPB pfet_01v8_hvt w=1 l=0.15
MPS_Y sleep_p_Y SLEEP VPWR VPB pfet_01v8_hvt w=0.65 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
