* Test case: the two-stage core asleep at A B = 01, output end, one a branch, worked by hand: one footer for the inverter, a header a branch for the NAND2.
.SUBCKT inv_nand2 A B SLEEP VGND VNB VPB VPWR Y
MNS_an an SLEEP_B sleep_n_an VNB nfet_01v8 w=0.65 l=0.15
MNI sleep_n_an A VGND VNB nfet_01v8 w=0.42 l=0.15
MPI an A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNA Y an n1 VNB nfet_01v8 w=0.65 l=0.15
MNB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MPSA_Y Y SLEEP sleep_pa_Y VPB pfet_01v8_hvt w=0.65 l=0.15
MPA sleep_pa_Y an VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSB_Y Y SLEEP sleep_pb_Y VPB pfet_01v8_hvt w=0.65 l=0.15
MPB sleep_pb_Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
