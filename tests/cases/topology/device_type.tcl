# ==============================================================================
# device_type.tcl  A device typed nmos
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nmos Y A VGND -group n
