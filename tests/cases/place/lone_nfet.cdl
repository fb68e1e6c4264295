* Test case: one nfet whose drain and source are both pins. X is a single contact of li1 with
* fewer than two access points on the met1 track grid, so the router refuses every placement.
.SUBCKT lone_nfet A VGND VNB X Y
M1 X A Y VNB nfet_01v8 w=0.65 l=0.15
.ENDS
