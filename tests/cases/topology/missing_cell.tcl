# ==============================================================================
# missing_cell.tcl  A cell body with no cell command
# ==============================================================================

pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15
