* fet lines with no subcircuit around them
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
