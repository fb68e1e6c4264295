* Test case: base.spice with the area of n1 6% under (0.17108 um2 against 0.182 um2).
.subckt geo A B VGND VNB Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08008 ps=0.93 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15
.ends
