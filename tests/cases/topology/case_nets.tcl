# ==============================================================================
# case_nets.tcl  Internal nets n1 and N1, one net to SPICE
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A & B)}

device MN1 nfet Y  A n1   -group n
device MN2 nfet N1 B VGND -group n
device MP1 pfet Y  A VPWR -group p
device MP2 pfet Y  B VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15
