* edpal_gdif1_1 schematic
.SUBCKT edpal_gdif1_1 A B Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP Y A B VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
.ENDS
