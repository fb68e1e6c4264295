* prstk_ha_1 core: COUT = A&B, SUM = A^B, without sleep devices
* A NAND2 makes n1, which an inverter turns into COUT. An OAI21 of n1 with A and B makes n2 = !(A^B),
* and a second inverter turns n2 into SUM, so that no stage takes an output pin as an input.
* nfet_01v8 W 0.65 um, pfet_01v8_hvt W 1.0 um, L 0.15 um; prstk-stack adds the sleep devices.
.SUBCKT prstk_ha_1 A B VGND VNB VPB VPWR COUT SUM
MN1A n1 A n1m VNB nfet_01v8 w=0.65 l=0.15
MN1B n1m B VGND VNB nfet_01v8 w=0.65 l=0.15
MP1A n1 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP1B n1 B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNC COUT n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPC COUT n1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN2A n2 A n2m VNB nfet_01v8 w=0.65 l=0.15
MN2B n2 B n2m VNB nfet_01v8 w=0.65 l=0.15
MN2C n2m n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MP2C n2 n1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP2A n2 A n2p VPB pfet_01v8_hvt w=1 l=0.15
MP2B n2p B VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNSUM SUM n2 VGND VNB nfet_01v8 w=0.65 l=0.15
MPSUM SUM n2 VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
