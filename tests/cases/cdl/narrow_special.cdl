* special nfet of 0.41 um, lower case with n suffixes
.subckt edpal_case_1 A Y VGND VNB
mn Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=410n l=150n
.ends
