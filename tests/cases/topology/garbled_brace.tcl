# ==============================================================================
# garbled_brace.tcl  A group whose free list never closes
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers
device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p
