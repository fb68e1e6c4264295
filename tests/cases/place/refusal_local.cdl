* Test case: the three nfets of junction_choice_reversed.cdl beside a separate two-nfet stack on
* Z, so that the router's refusal of X at three gate columns leaves the stack out of its cause.
.SUBCKT refusal_local A B C D E VGND VNB X Z
MC X C VGND VNB nfet_01v8 w=0.65 l=0.15
MB n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MA n1 A X VNB nfet_01v8 w=0.65 l=0.15
MD Z D n2 VNB nfet_01v8 w=0.65 l=0.15
ME n2 E VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
