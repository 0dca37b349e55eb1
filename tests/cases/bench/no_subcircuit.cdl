* schematic of another cell only
.subckt zo_other_case A Y VGND VNB VPB VPWR
XMN_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
