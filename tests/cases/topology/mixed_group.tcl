# ==============================================================================
# mixed_group.tcl  One group holding an nfet and a pfet
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group both
device MP pfet Y A VPWR -group both

group both -fingers 1 -finger_width 0.42 -length 0.15
