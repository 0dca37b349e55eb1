# Four-input NOR of the generator's drawing cases

cell zo_nor4_case -height 1 -drive 1
pins {A B C D} {Y}
function Y {!(A|B|C|D)}
device MN1 nfet Y  A VGND -group n
device MN2 nfet Y  B VGND -group n
device MN3 nfet Y  C VGND -group n
device MN4 nfet Y  D VGND -group n
device MP1 pfet p1 A VPWR -group p
device MP2 pfet p2 B p1   -group p
device MP3 pfet p3 C p2   -group p
device MP4 pfet Y  D p3   -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
