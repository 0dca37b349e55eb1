# ==============================================================================
# no_length.tcl  Group n without its length
# ==============================================================================

decision zo_inv_1 -source start
size n -fingers 1 -finger_width 0.42
