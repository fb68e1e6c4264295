* Test case: base.spice with the perimeter of n1 4% over, less the gate edges (0.5824 um against 0.56 um).
.subckt geo A B VGND VNB Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.091 ps=0.9524 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15
.ends
