* edpal_npmux2_1 with minimum devices, the sizing that design review finding DR-4 measured
.SUBCKT edpal_npmux2_1 A0 A1 S Y VGND VNB VPB VPWR
MNI SB S VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPI SB S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 A0 SB N VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MN1 N S A1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNR Y N VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPR Y N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPK N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
