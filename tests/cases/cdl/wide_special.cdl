* special nfet of exactly 0.42 um
.SUBCKT edpal_case_1 A Y VGND VNB
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.42 L=0.15
.ENDS
