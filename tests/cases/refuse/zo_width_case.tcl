# A series string whose two devices have different finger widths

cell zo_width_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A&B)}
device MN1 nfet Y  A n1   -group a
device MN2 nfet n1 B VGND -group b
device MP1 pfet Y  A VPWR -group p
device MP2 pfet Y  B VPWR -group p
group a -fingers 1 -finger_width 0.42 -length 0.15
group b -fingers 1 -finger_width 0.5  -length 0.15
group p -fingers 1 -finger_width 0.6  -length 0.15
