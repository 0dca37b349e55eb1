# Three-input NAND of the generator's drawing cases

cell zo_nand3_case -height 1 -drive 1
pins {A B C} {Y}
function Y {!(A&B&C)}
device MN1 nfet Y  A n1   -group n
device MN2 nfet n1 B n2   -group n
device MN3 nfet n2 C VGND -group n
device MP1 pfet Y  A VPWR -group p
device MP2 pfet Y  B VPWR -group p
device MP3 pfet Y  C VPWR -group p
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width length}
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}
