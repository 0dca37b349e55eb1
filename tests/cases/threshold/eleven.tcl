# ==============================================================================
# eleven.tcl  zo_inv_1 with an 11-finger pull-up
# ==============================================================================
# 11 x 0.79 um is the 8.69 um pfet that balanced 25 mV apart as one device
# and as its extracted fingers (design review record, row R3).

decision zo_inv_1 -source hand
size n -fingers 1  -finger_width 0.42 -length 0.15
size p -fingers 11 -finger_width 0.79 -length 0.15
