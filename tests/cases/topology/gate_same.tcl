# ==============================================================================
# gate_same.tcl  Transmission gate with one gate net on both devices
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A S} {Y}
function Y {!A}

device MNS nfet sb S  VGND -group n
device MPS pfet sb S  VPWR -group p
device MNT nfet m  sb A    -group n
device MPT pfet m  sb A    -group p
device MNY nfet Y  m  VGND -group n
device MPY pfet Y  m  VPWR -group p

group n -fingers 1 -finger_width 0.42 -length 0.15
group p -fingers 1 -finger_width 0.42 -length 0.15
