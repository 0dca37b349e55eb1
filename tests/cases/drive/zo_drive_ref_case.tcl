# ==============================================================================
# zo_drive_ref_case.tcl  Buffer of two reference-strength stages
# ==============================================================================

cell zo_drive_ref_case -height 1 -drive 1
pins {A} {Y}
function Y {A}

device MN1 nfet mid A   VGND -group ninner
device MP1 pfet mid A   VPWR -group pinner
device MN2 nfet Y   mid VGND -group nout
device MP2 pfet Y   mid VPWR -group pout

group ninner -fingers 1 -finger_width 0.42 -length 1.0
group pinner -fingers 3 -finger_width 0.6  -length 0.15
group nout   -fingers 1 -finger_width 0.42 -length 1.0
group pout   -fingers 3 -finger_width 0.6  -length 0.15
