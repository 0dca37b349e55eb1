# ==============================================================================
# wrong_function.tcl  Inverter whose function says buffer
# ==============================================================================

cell zo_wrong_case -height 1 -drive 1
pins {A} {Y}
function Y {A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15
