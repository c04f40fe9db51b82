* device lines with no subcircuit around them
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
