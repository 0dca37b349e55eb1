# ==============================================================================
# stack_three.tcl  Group n stacked three high
# ==============================================================================

decision zo_inv_1 -source start
size n -fingers 1 -finger_width 0.42 -length 1 -stack 3
size p -fingers 3 -finger_width 0.6  -length 0.15
