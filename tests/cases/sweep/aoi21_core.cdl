* Stand-in for cells/prstk_aoi21_1/core.cdl until prstk-stack lands: the AOI21 gate
* Y = !((A1&A2)|B1) without sleep devices, the devices and W of prstk_aoi21_1's schematic.
.SUBCKT prstk_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
