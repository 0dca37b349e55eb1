# ==============================================================================
# stage_inner.tcl  Buffer whose inner node is a declared stage
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
function Y {A}

device MN1 nfet mid A   VGND -group n
device MP1 pfet mid A   VPWR -group p
device MN2 nfet Y   mid VGND -group n
device MP2 pfet Y   mid VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15

stage mid -drive 2
