# ==============================================================================
# nand2.tcl  Two-input NAND that uses every command
# ==============================================================================

cell zo_nand2_case -height 1 -drive 2
pins {A B} {Y}
function Y {!(A & B)}

device MN1 nfet Y  A n1   -group n
device MN2 nfet n1 B VGND -group n
device MP1 pfet Y  A VPWR -group p
device MP2 pfet Y  B VPWR -group p

group n -fingers 2 -finger_width 0.42  -length 0.15 -free {fingers width} -stackable
group p -fingers 1 -finger_width 0.665 -length 0.150 -free {fingers}

sleep {B 1 A 0} {A 1 B 1}
balance 0.50
neighbour sky130_fd_sc_hd__nand2_2
weights {sleep 1 energy 0 delay 2 area 0.5}
