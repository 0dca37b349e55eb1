# ==============================================================================
# zo_nor2_case.tcl  Two-input NOR whose pull-ups start at 1.0 um
# ==============================================================================

cell zo_nor2_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A|B)}

device MN1 nfet Y  A VGND -group n
device MN2 nfet Y  B VGND -group n
device MP1 pfet p1 A VPWR -group p
device MP2 pfet Y  B p1   -group p

# Two 0.5 um strings of the series pull-up: 1.0 um in all, far short of a
# two-high stack's share of the reference's rise.
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 2 -finger_width 0.5  -length 0.15 -free {fingers width} -stackable

sleep {A 0 B 0} {A 1 B 1}
