* clean.spice  Netlist with the two subset devices and a cell of its own
.subckt zo_clean_case A Y VGND VNB VPB VPWR
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
xload A Z 0 0 VDD VDD zo_clean_case
