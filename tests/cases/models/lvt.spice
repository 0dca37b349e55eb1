* lvt.spice  Extracted-style netlist with a device the subset lacks
.subckt zo_lvt_case A Y VGND VNB VPB VPWR
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1
+ w=0.42 l=0.15
C0 Y VGND 1e-15
.ends
