* Test case: three nfets whose placement at two gate columns chooses which of X and n1 is shared
* diffusion, for the placer's junction objective.
.SUBCKT junction_choice A B C VGND VNB X
MA n1 A X VNB nfet_01v8 w=0.65 l=0.15
MB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MC X C VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
