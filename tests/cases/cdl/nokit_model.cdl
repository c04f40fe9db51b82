* model from a kit that is not sky130
.SUBCKT edpal_case_1 A Y VGND VNB
MN Y A VGND VNB nokit_nfet W=0.42 L=0.15
.ENDS
