* Test case: the two-stage core asleep at A B = 11, rail end, worked by hand: an rests at 0 (a pfet header), Y at 1 (an nfet footer).
.SUBCKT inv_nand2 A B SLEEP VGND VNB VPB VPWR Y
MNI an A VGND VNB nfet_01v8 w=0.42 l=0.15
MPI an A sleep_p_an VPB pfet_01v8_hvt w=0.42 l=0.15
MPS_an sleep_p_an SLEEP VPWR VPB pfet_01v8_hvt w=0.65 l=0.15
MNA Y an n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B sleep_n_Y VNB nfet_01v8 w=0.65 l=0.15
MNS_Y sleep_n_Y SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPA Y an VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPB Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
