# Two-input NOR of the generator's drawing cases

cell zo_nor2_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A|B)}
device MN1 nfet Y  A VGND -group n
device MN2 nfet Y  B VGND -group n
device MP1 pfet p1 A VPWR -group p
device MP2 pfet Y  B p1   -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
