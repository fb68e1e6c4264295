* Placement benchmark case: a two-stage priority cell GNT = REQ&!BLKI, BLKO = REQ|BLKI, at the
* vector REQ BLKI = 00: footers under RN and OB (resting 1), headers over GNT and BLKO (resting 0),
* and the SLEEP_B driver (19 devices).
.SUBCKT bench_pri2 BLKI REQ SLEEP VGND VNB VPB VPWR BLKO GNT
MNRN RN REQ sn1 VNB nfet_01v8 w=0.65 l=0.15
MNS1 sn1 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPRN RN REQ VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNG1 GNT RN VGND VNB nfet_01v8 w=0.65 l=0.15
MNG2 GNT BLKI VGND VNB nfet_01v8 w=0.65 l=0.15
MPG1 GNT RN pg VPB pfet_01v8_hvt w=1 l=0.15
MPG2 pg BLKI sh1 VPB pfet_01v8_hvt w=1 l=0.15
MPH1 sh1 SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNO1 OB REQ sn2 VNB nfet_01v8 w=0.65 l=0.15
MNO2 OB BLKI sn2 VNB nfet_01v8 w=0.65 l=0.15
MNS2 sn2 SLEEP_B VGND VNB nfet_01v8 w=0.65 l=0.15
MPO1 OB REQ po VPB pfet_01v8_hvt w=1 l=0.15
MPO2 po BLKI VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNB BLKO OB VGND VNB nfet_01v8 w=0.65 l=0.15
MPB BLKO OB sh2 VPB pfet_01v8_hvt w=1 l=0.15
MPH2 sh2 SLEEP VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPSW sb_mid SLEEP VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPON SLEEP_B VGND sb_mid VPB pfet_01v8_hvt w=0.42 l=0.15
MNDRV SLEEP_B SLEEP VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
