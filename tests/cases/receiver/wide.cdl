* receiver at MN 0.42/0.5, two MP fingers of 0.94, MK 0.42/1.64
.SUBCKT edpal_rinv_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
MPB Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.64
.ENDS
