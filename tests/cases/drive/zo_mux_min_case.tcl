# ==============================================================================
# zo_mux_min_case.tcl  Mux with a minimum pull-up on its inverted select
# ==============================================================================

cell zo_mux_min_case -height 1 -drive 1
pins {A0 A1 S} {Y}
function Y {!((A0&!S)|(A1&S))}

device MNS nfet sb S  VGND -group sn
device MPS pfet sb S  VPWR -group sp
device MN0 nfet m  sb A0   -group tn
device MP0 pfet m  S  A0   -group tp
device MN1 nfet m  S  A1   -group tn
device MP1 pfet m  sb A1   -group tp
device MNY nfet Y  m  VGND -group yn
device MPY pfet Y  m  VPWR -group yp

group sn -fingers 1 -finger_width 0.42 -length 1.0
group sp -fingers 1 -finger_width 0.42 -length 0.15
group tn -fingers 1 -finger_width 0.42 -length 0.15
group tp -fingers 3 -finger_width 0.6  -length 0.15
group yn -fingers 1 -finger_width 0.42 -length 1.0
group yp -fingers 3 -finger_width 0.6  -length 0.15

stage sb -drive 1
stage m  -drive 1
