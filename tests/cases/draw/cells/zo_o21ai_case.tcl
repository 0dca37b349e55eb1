# Two-and-one OR-AND-invert of the generator's drawing cases

cell zo_o21ai_case -height 1 -drive 1
pins {A1 A2 B1} {Y}
function Y {!((A1|A2)&B1)}
device MN1 nfet n1 A1 VGND -group n
device MN2 nfet n1 A2 VGND -group n
device MN3 nfet Y  B1 n1   -group n
device MP1 pfet p1 A1 VPWR -group p
device MP2 pfet Y  A2 p1   -group p
device MP3 pfet Y  B1 VPWR -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
