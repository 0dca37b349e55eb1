# ==============================================================================
# stage_not_gate.tcl  Stage on the inner node of a stack, which no gate reads
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A & B)}

device MN1 nfet Y  A n1   -group n
device MN2 nfet n1 B VGND -group n
device MP1 pfet Y  A VPWR -group p
device MP2 pfet Y  B VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15

stage n1 -drive 1
