# Two-stage buffer: X is a gate of the second stage and a drain of the first

cell zo_buf_case -height 1 -drive 1
pins {A} {Y}
function Y {A}
device MN1 nfet X A VGND -group n
device MN2 nfet Y X VGND -group n
device MP1 pfet X A VPWR -group p
device MP2 pfet Y X VPWR -group p
group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.6  -length 0.15
