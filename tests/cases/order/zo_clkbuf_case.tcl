# Two-stage clock buffer, Y = A, for the order test only

cell zo_clkbuf_case -height 1 -drive 16
pins {A} {Y}
function Y {A}

device MN1 nfet x A VGND -group n1
device MP1 pfet x A VPWR -group p1
device MN2 nfet Y x VGND -group n2
device MP2 pfet Y x VPWR -group p2

group n1 -fingers 2 -finger_width 0.5  -length 0.15
group p1 -fingers 3 -finger_width 0.6  -length 0.15
group n2 -fingers 8 -finger_width 0.5  -length 0.15
group p2 -fingers 12 -finger_width 0.6 -length 0.15
