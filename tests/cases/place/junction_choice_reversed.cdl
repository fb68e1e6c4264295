* Test case: junction_choice.cdl with its devices in the other order.
.SUBCKT junction_choice A B C VGND VNB X
MC X C VGND VNB nfet_01v8 w=0.65 l=0.15
MB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MA n1 A X VNB nfet_01v8 w=0.65 l=0.15
.ENDS
