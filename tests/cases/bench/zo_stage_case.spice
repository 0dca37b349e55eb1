* zo_stage_case, wiring fixture in the form Magic extracts
.subckt zo_stage_case A Y VGND VNB VPB VPWR
X0 mid__a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
Rw0 mid mid__a1 120.5
Cw0 mid VGND 1.0e-16
Cw1 mid__a1 Y 2.0e-16
Cw2 mid mid__a1 5.0e-17
Cw3 midway VGND 1.0e-15
Cw4 A mid__a1 0.04f
.ends zo_stage_case
.subckt zo_other_case A Y VGND VNB VPB VPWR
Cw0 mid VGND 1.0e-12
.ends zo_other_case
