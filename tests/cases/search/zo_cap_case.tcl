# ==============================================================================
# zo_cap_case.tcl  Inverter whose input capacitance the cost test varies
# ==============================================================================

cell zo_cap_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 2 -finger_width 0.6  -length 0.15 -free {fingers width}

sleep {A 0} {A 1}
