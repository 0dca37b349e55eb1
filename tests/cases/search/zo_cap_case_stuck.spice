* zo_cap_case, stuck: every gate on VGND, so Y never falls
.subckt zo_cap_case A Y VGND VNB VPB VPWR
XMN  Y VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
CA   A VGND 1f
.ends
