* edpal_tgmux2_1 schematic
.SUBCKT edpal_tgmux2_1 A0 A1 S X VGND VNB VPB VPWR
MNI SB S VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MPI SB S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.47 L=0.15
MN0 A0 SB X VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MP0 A0 S X VPB sky130_fd_pr__pfet_01v8 W=0.47 L=0.15
MN1 X S A1 VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MP1 X SB A1 VPB sky130_fd_pr__pfet_01v8 W=0.47 L=0.15
.ENDS
