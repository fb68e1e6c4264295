* prstk_aoi21_1 as drawn in its schematic, in the kit's device names, with no wiring and no
* diffusion geometry: the hand cross-checks of prstk-char measure run on it
.subckt prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
X0 Y A1 a1_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a1_n A2 sleep_na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 sleep_na sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B1 sleep_nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 sleep_nb sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 pu B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y A1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 sb_mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 sleep_b VGND sb_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends prstk_aoi21_1
