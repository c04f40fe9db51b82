* nfet of 0.41 um under the plain kit name
.SUBCKT edpal_case_1 A Y VGND VNB
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.41 L=0.15
.ENDS
