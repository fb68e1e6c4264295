* Placement benchmark case: a half adder COUT = A&B, SUM = A^B as NAND2, inverter, NOR2 and NOR2,
* at the vector A B = 00: footers under N1 and N2 (resting 1), headers over COUT and SUM
* (resting 0), and the SLEEP_B driver (21 devices).
.SUBCKT bench_ha A B SLEEP VGND VNB VPB VPWR COUT SUM
MN1A N1 A n1 VNB nfet_01v8 w=0.65 l=0.15
MN1B n1 B sn1 VNB nfet_01v8 w=0.65 l=0.15
MNS1 sn1 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MP1A N1 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP1B N1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNC COUT N1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPC COUT N1 sh1 VPB pfet_01v8_hvt w=1 l=0.15
MPH1 sh1 SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN2A N2 A sn2 VNB nfet_01v8 w=0.65 l=0.15
MN2B N2 B sn2 VNB nfet_01v8 w=0.65 l=0.15
MNS2 sn2 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MP2A N2 A p2 VPB pfet_01v8_hvt w=1 l=0.15
MP2B p2 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNSA SUM N2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNSB SUM COUT VGND VNB nfet_01v8 w=0.65 l=0.15
MPSA SUM N2 ps VPB pfet_01v8_hvt w=1 l=0.15
MPSB ps COUT sh2 VPB pfet_01v8_hvt w=1 l=0.15
MPH2 sh2 SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
