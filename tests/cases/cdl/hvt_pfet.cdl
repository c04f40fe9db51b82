* high threshold pfet
.SUBCKT edpal_case_1 A Y VPWR VPB
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.94 L=0.15
.ENDS
