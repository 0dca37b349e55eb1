# ==============================================================================
# fingers_zero.tcl  Group p with zero fingers
# ==============================================================================

decision zo_inv_1 -source start
size n -fingers 1 -finger_width 0.42 -length 1
size p -fingers 0 -finger_width 0.595 -length 0.15
