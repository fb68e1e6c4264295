* prstk_ha_1 as prstk-stack draws it at 00, in the kit's device names, with no wiring and no
* diffusion geometry: the hand cross-checks of prstk-char measure on a cell of two outputs run on it
.subckt prstk_ha_1 A B SLEEP VGND VNB VPB VPWR COUT SUM
X0 n1 A n1m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1m B sleep_n_n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 sleep_n_n1 SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 COUT n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 COUT n1 sleep_p_COUT VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 sleep_p_COUT SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 n2 A n2m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 n2 B n2m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X10 n2m n1 sleep_n_n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 sleep_n_n2 SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X12 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X13 n2 A n2p VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X14 n2p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X15 SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X16 SUM n2 sleep_p_SUM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X17 sleep_p_SUM SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X18 sb_mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X19 SLEEP_B VGND sb_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X20 SLEEP_B SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends prstk_ha_1
