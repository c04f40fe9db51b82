* receiver without a pfet
.SUBCKT edpal_rinv_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ENDS
