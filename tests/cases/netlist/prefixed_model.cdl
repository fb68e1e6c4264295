* case: model names with the prefix sky130_fd_pr__; read as nfet_01v8 and pfet_01v8_hvt.
.SUBCKT prefixed_model A Y VGND VNB VPB VPWR
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS
