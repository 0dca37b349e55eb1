# ==============================================================================
# zo_majn_1.tcl  Mirror inverted-carry cell, Y = !maj(A, B, C)
# ==============================================================================

cell zo_majn_1 -height 1 -drive 1
pins {A B C} {Y}
function Y {!((A&B)|(C&(A|B)))}

# Both networks are listed in diffusion order, so that every pair of
# neighbours shares a contact: VGND A n2 B VGND B n1 A Y C n2.
device MN4 nfet n2 A VGND -group nc
device MN5 nfet n2 B VGND -group nc
device MN2 nfet n1 B VGND -group nab
device MN1 nfet Y  A n1   -group nab
device MN3 nfet Y  C n2   -group nc

device MP4 pfet p2 A VPWR -group pc
device MP5 pfet p2 B VPWR -group pc
device MP2 pfet p1 B VPWR -group pab
device MP1 pfet Y  A p1   -group pab
device MP3 pfet Y  C p2   -group pc

# The A-B stack is one group and the C branch with its A and B pair the
# other, as in the sized mirror of the feasibility study, which met the drive
# rule with nfets at L = 1.0 um and pfets at 0.15 um.
group nab -fingers 1 -finger_width 0.5 -length 1    -free {fingers width length} -stackable
group nc  -fingers 1 -finger_width 0.5 -length 1    -free {fingers width length} -stackable
group pab -fingers 1 -finger_width 0.6 -length 0.15 -free {fingers width} -stackable
group pc  -fingers 3 -finger_width 0.6 -length 0.15 -free {fingers width} -stackable

sleep {A 0 B 0 C 0} {A 1 B 1 C 1} {A 1 B 0 C 0} {A 0 B 1 C 1}
neighbour sky130_fd_sc_hd__maj3_1
