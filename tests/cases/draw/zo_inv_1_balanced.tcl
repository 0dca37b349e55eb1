# zo_inv_1 at Ln = 2.0 um with the pull-up balanced by hand: two 0.5 um
# fingers put the threshold at 0.5006 VDD at tt on the extracted netlist

decision zo_inv_1 -source hand
size n -fingers 1 -finger_width 0.42 -length 2
size p -fingers 2 -finger_width 0.5  -length 0.15
