# ==============================================================================
# stage_pin.tcl  Stage on the output, whose drive is the cell's own
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15

stage Y -drive 2
