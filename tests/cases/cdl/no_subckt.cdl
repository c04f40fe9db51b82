* devices with no subcircuit around them
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
