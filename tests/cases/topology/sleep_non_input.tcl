# ==============================================================================
# sleep_non_input.tcl  A sleep state naming output Y
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A | B)}

device MN1 nfet Y A VGND -group n
device MN2 nfet Y B VGND -group n
device MP1 pfet p1 A VPWR -group p
device MP2 pfet Y  B p1   -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15

sleep {A 0 B 0} {A 1 B 1 Y 0}
