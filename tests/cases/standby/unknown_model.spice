* a stand-in for the kit cell whose one device has no model, so that ngspice fails
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 VGND VNB no_such_model w=0.65 l=0.15
.ends sky130_fd_sc_hd__a21oi_1
