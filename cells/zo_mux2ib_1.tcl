# ==============================================================================
# zo_mux2ib_1.tcl  Transmission-gate mux with output inverter
# ==============================================================================

cell zo_mux2ib_1 -height 1 -drive 1
pins {A0 A1 S} {Y}
function Y {!((A0&!S)|(A1&S))}

device MNS nfet sb S  VGND -group sn
device MPS pfet sb S  VPWR -group sp

# Each transmission gate's nfet stands over the other's pfet, both on sb or
# both on S, so no column holds two gate nets.
device MN0 nfet m  sb A0   -group tn
device MP0 pfet m  S  A0   -group tp
device MN1 nfet m  S  A1   -group tn
device MP1 pfet m  sb A1   -group tp

device MNY nfet Y  m  VGND -group yn
device MPY pfet Y  m  VPWR -group yp

group sn -fingers 1 -finger_width 0.42 -length 2.0  -free {width length}
group sp -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width}
group tn -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
group tp -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
group yn -fingers 1 -finger_width 0.42 -length 1.8  -free {width length} -stackable
group yp -fingers 1 -finger_width 0.83 -length 0.15 -free {fingers width} -stackable

stage sb -drive 1
stage m  -drive 1

sleep {A0 0 A1 0 S 0} {A0 0 A1 0 S 1} {A0 0 A1 1 S 0} {A0 0 A1 1 S 1} \
      {A0 1 A1 0 S 0} {A0 1 A1 0 S 1} {A0 1 A1 1 S 0} {A0 1 A1 1 S 1}
neighbour sky130_fd_sc_hd__mux2i_1
