* prstk_pri2_1 core: GNT = REQ&!BLKI, BLKO = REQ|BLKI, without sleep devices
* An inverter of REQ and a NOR2 of that and BLKI make GNT, a NOR2 of REQ and BLKI and an inverter make BLKO.
* nfet_01v8 W 0.65 um, pfet_01v8_hvt W 1.0 um, L 0.15 um; prstk-stack adds the sleep devices.
.SUBCKT prstk_pri2_1 REQ BLKI VGND VNB VPB VPWR BLKO GNT
MNR rn REQ VGND VNB nfet_01v8 w=0.65 l=0.15
MPR rn REQ VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNG1 GNT rn VGND VNB nfet_01v8 w=0.65 l=0.15
MNG2 GNT BLKI VGND VNB nfet_01v8 w=0.65 l=0.15
MPG1 GNT rn pg VPB pfet_01v8_hvt w=1 l=0.15
MPG2 pg BLKI VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNO1 ob REQ VGND VNB nfet_01v8 w=0.65 l=0.15
MNO2 ob BLKI VGND VNB nfet_01v8 w=0.65 l=0.15
MPO1 ob REQ po VPB pfet_01v8_hvt w=1 l=0.15
MPO2 po BLKI VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNB BLKO ob VGND VNB nfet_01v8 w=0.65 l=0.15
MPB BLKO ob VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
