# ==============================================================================
# zo_xor_ref_case.tcl  XOR with inner stages of reference strength
# ==============================================================================

cell zo_xor_ref_case -height 1 -drive 1
pins {A B} {Y}
function Y {(A&!B)|(!A&B)}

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

group ndn -fingers 1 -finger_width 0.42 -length 0.5
group ndp -fingers 3 -finger_width 0.6  -length 0.15
group xn  -fingers 1 -finger_width 0.42 -length 0.5
group xpn -fingers 3 -finger_width 0.6  -length 0.15
group xps -fingers 6 -finger_width 0.6  -length 0.15
group yn  -fingers 1 -finger_width 0.42 -length 1.0
group yp  -fingers 3 -finger_width 0.6  -length 0.15

stage nd -drive 1
stage x  -drive 1
