* zo_lvt_1  Inverter with a device the model subset lacks
* ==============================================================================

.subckt zo_lvt_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends zo_lvt_1
