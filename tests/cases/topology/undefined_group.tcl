# ==============================================================================
# undefined_group.tcl  A device in a group never defined
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group pull_up

group n -fingers 1 -finger_width 0.42 -length 0.15
