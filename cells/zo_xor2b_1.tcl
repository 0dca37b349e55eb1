# ==============================================================================
# zo_xor2b_1.tcl  XOR with output inverter, Y = A ^ B
# ==============================================================================

cell zo_xor2b_1 -height 1 -drive 1
pins {A B} {Y}
function Y {(A&!B)|(!A&B)}

# A NAND and an OR-AND-invert form the XNOR core x, and the output inverter
# turns it into the XOR, so the load never sits on the core's stacks.
device MNA nfet nd A  ns   -group ndn
device MNB nfet ns B  VGND -group ndn
device MPA pfet nd A  VPWR -group ndp
device MPB pfet nd B  VPWR -group ndp

device MNC nfet nx A  VGND -group xn
device MND nfet nx B  VGND -group xn
device MNX nfet x  nd nx   -group xn
device MPX pfet x  nd VPWR -group xpn
device MPC pfet py A  VPWR -group xps
device MPD pfet x  B  py   -group xps

device MNY nfet Y  x  VGND -group yn
device MPY pfet Y  x  VPWR -group yp

# Two-high stacks start at half the reference's nfet length and each pfet
# stack at twice its width, so every stage starts near the reference.
group ndn -fingers 1 -finger_width 0.42 -length 1.0  -free {width length}
group ndp -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width}
group xn  -fingers 1 -finger_width 0.42 -length 1.0  -free {width length}
group xpn -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width}
group xps -fingers 2 -finger_width 0.83 -length 0.15 -free {fingers width}
group yn  -fingers 1 -finger_width 0.42 -length 1.8  -free {width length} -stackable
group yp  -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width} -stackable

stage nd -drive 1
stage x  -drive 1

sleep {A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}
neighbour sky130_fd_sc_hd__xor2_1
