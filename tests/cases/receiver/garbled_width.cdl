* receiver with a garbled MN width
.SUBCKT edpal_rinv_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.3x7 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ENDS
