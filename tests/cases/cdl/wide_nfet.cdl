* nfet of 0.42 um as an X line with u suffixes over a continuation
.SUBCKT edpal_case_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.42u L=0.15u
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
.ENDS edpal_case_1
