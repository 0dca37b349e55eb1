# ==============================================================================
# zo_invs_case.tcl  Inverter searched in every CI run
# ==============================================================================

cell zo_invs_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

# The pull-up starts at the least width, well short of the reference's rise
# into the same load, so every search passes through the feasibility phase;
# the pull-down may be stacked.
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {width} -stackable
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}

sleep {A 0} {A 1}
neighbour sky130_fd_sc_hd__inv_1
