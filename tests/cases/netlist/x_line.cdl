* case: an X subcircuit instance in the cell's body, a line kind the reader does not take; must fail.
.SUBCKT x_line A Y VGND VNB VPB VPWR
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
X1 A Y VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1
.ENDS
