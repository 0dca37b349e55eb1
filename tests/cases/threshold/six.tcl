# ==============================================================================
# six.tcl  zo_inv_1 with a 6-finger 4.5 um pull-up
# ==============================================================================

decision zo_inv_1 -source hand
size n -fingers 1 -finger_width 0.42 -length 0.15
size p -fingers 6 -finger_width 0.75 -length 0.15
