* edpal_npmux2_1 schematic
* The pass nfets MN0 (A0, gate SB) and MN1 (A1, gate S) drive the inner node N. The restoring
* inverter reads N with three nfet fingers (MNRA, MNRB, MNRC) and one pfet (MPR), and the keeper
* MPK, gated by Y, lifts N to VPWR once Y falls. MPR and MPK are the sizing sweep's choice
* (make sizing), and the layout takes the same sizes from its module constants.
.SUBCKT edpal_npmux2_1 A0 A1 S Y VGND VNB VPB VPWR
MNI SB S VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MPI SB S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 A0 SB N VNB sky130_fd_pr__nfet_01v8 W=0.44 L=0.15
MN1 N S A1 VNB sky130_fd_pr__nfet_01v8 W=0.44 L=0.15
MNRA Y N VGND VNB sky130_fd_pr__nfet_01v8 W=0.44 L=0.15
MNRB Y N VGND VNB sky130_fd_pr__nfet_01v8 W=0.44 L=0.15
MNRC Y N VGND VNB sky130_fd_pr__nfet_01v8 W=0.44 L=0.15
MPR Y N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25
MPK N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
.ENDS
