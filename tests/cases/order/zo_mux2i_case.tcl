# Transmission-gate mux with output inverter, Y = !(S ? A1 : A0), for the
# order test only

cell zo_mux2i_case -height 1 -drive 1
pins {A0 A1 S} {Y}
function Y {!((A0&!S)|(A1&S))}

device MN1 nfet m  S_B A0   -group t
device MP1 pfet m  S   A0   -group u
device MN2 nfet m  S   A1   -group t
device MP2 pfet m  S_B A1   -group u
device MN3 nfet S_B S  VGND -group i
device MP3 pfet S_B S  VPWR -group j
device MN4 nfet Y  m   VGND -group o
device MP4 pfet Y  m   VPWR -group q

group t -fingers 1 -finger_width 0.42 -length 0.15
group u -fingers 1 -finger_width 0.6  -length 0.15
group i -fingers 1 -finger_width 0.42 -length 0.15
group j -fingers 1 -finger_width 0.6  -length 0.15
group o -fingers 1 -finger_width 0.42 -length 0.15
group q -fingers 2 -finger_width 0.6  -length 0.15
