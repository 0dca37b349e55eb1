# NAND2 whose pfets are listed in the other gate order than its nfets

cell zo_skew_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A&B)}
device MN1 nfet Y A x    -group n
device MN2 nfet x B VGND -group n
device MP2 pfet Y B VPWR -group p
device MP1 pfet Y A VPWR -group p
group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.6  -length 0.15
