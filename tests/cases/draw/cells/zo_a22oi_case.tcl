# Two-and-two AND-OR-invert of the generator's drawing cases

cell zo_a22oi_case -height 1 -drive 1
pins {A1 A2 B1 B2} {Y}
function Y {!((A1&A2)|(B1&B2))}
device MN1 nfet Y  A1 n1   -group n
device MN2 nfet n1 A2 VGND -group n
device MN3 nfet Y  B1 n2   -group n
device MN4 nfet n2 B2 VGND -group n
device MP1 pfet p1 A1 VPWR -group p
device MP2 pfet p1 A2 VPWR -group p
device MP3 pfet Y  B1 p1   -group p
device MP4 pfet Y  B2 p1   -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
