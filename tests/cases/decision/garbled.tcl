# ==============================================================================
# garbled.tcl  A size line with an open brace
# ==============================================================================

decision zo_inv_1 -source start
size n -fingers {1 -finger_width 0.42 -length 1
size p -fingers 3 -finger_width 0.595 -length 0.15
