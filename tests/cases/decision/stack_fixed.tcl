# ==============================================================================
# stack_fixed.tcl  Inverter whose stackable pull-down has fixed fingers
# ==============================================================================

cell zo_stack_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15 -free {width} -stackable
group p -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width}

sleep {A 0} {A 1}
