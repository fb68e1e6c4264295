* prstk_aoi21t_1 core: Y = !((A1&A2)|B1), the AOI21 gate without sleep devices
* nfet_01v8 pull-down W 0.65 um, pfet_01v8_hvt pull-up W 1.0 um (the sizes of sky130_fd_sc_hd__a21oi_1), L 0.15 um.
* prstk-stack adds the sleep devices and the SLEEP_B driver (build/cdl/prstk_aoi21t_1.cdl).
.SUBCKT prstk_aoi21t_1 A1 A2 B1 VGND VNB VPB VPWR Y
MNA1 Y A1 a1_n VNB nfet_01v8 w=0.65 l=0.15
MNA2 a1_n A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MPB1 pu B1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MPA1 Y A1 pu VPB pfet_01v8_hvt w=1 l=0.15
MPA2 Y A2 pu VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
