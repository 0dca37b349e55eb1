# ==============================================================================
# zo_inv_1.tcl  Reference inverter, the library's unit of drive
# ==============================================================================

cell zo_inv_1 -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

# Start near the Ln = 1.0 um balance point of the feasibility study, so that
# a long gate and a folded pull-up are drawn from the first build.
group n -fingers 1 -finger_width 0.42  -length 1.0  -free {length}
group p -fingers 3 -finger_width 0.6   -length 0.15 -free {fingers width}

sleep {A 0} {A 1}
balance 0.5
neighbour sky130_fd_sc_hd__inv_1
