* width that is not a number
.SUBCKT edpal_case_1 A Y VGND VNB
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=abc L=0.15
.ENDS
