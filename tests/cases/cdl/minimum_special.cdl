* special nfet at the 0.36 um minimum
.SUBCKT edpal_case_1 A Y VGND VNB
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
.ENDS
