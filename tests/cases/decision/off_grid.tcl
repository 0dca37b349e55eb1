# ==============================================================================
# off_grid.tcl  Group n one fiftieth of a grid step off
# ==============================================================================

decision zo_nand2_case -source search
size n -fingers 2 -finger_width 0.4201 -length 0.15
size p -fingers 1 -finger_width 0.665 -length 0.15
