# Three-input NOR of the generator's drawing cases

cell zo_nor3_case -height 1 -drive 1
pins {A B C} {Y}
function Y {!(A|B|C)}
device MN1 nfet Y  A VGND -group n
device MN2 nfet Y  B VGND -group n
device MN3 nfet Y  C VGND -group n
device MP1 pfet p1 A VPWR -group p
device MP2 pfet p2 B p1   -group p
device MP3 pfet Y  C p2   -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
