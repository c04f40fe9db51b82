* receiver at MN 0.36/0.16, two MP fingers of 0.6, MK 0.42/1.015
.SUBCKT edpal_rinv_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.16
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
MPB Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42
+ L=1.015
.ENDS
