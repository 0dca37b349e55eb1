# Static XNOR core with output inverter, Y = A ^ B, for the order test only

cell zo_xor2_case -height 1 -drive 1
pins {A B} {Y}
function Y {(A&!B)|(!A&B)}

device MN1 nfet x  A   n1   -group n
device MN2 nfet n1 B   VGND -group n
device MN3 nfet x  A_B n2   -group n
device MN4 nfet n2 B_B VGND -group n
device MP1 pfet x  A   p1   -group p
device MP2 pfet p1 B_B VPWR -group p
device MP3 pfet x  A_B p2   -group p
device MP4 pfet p2 B   VPWR -group p
device MN5 nfet A_B A  VGND -group n
device MP5 pfet A_B A  VPWR -group p
device MN6 nfet B_B B  VGND -group n
device MP6 pfet B_B B  VPWR -group p
device MN7 nfet Y  x   VGND -group n
device MP7 pfet Y  x   VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.6  -length 0.15
