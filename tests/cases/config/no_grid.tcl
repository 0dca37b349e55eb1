# ==============================================================================
# no_grid.tcl  Template without its grid
# ==============================================================================

param kit               sky130A
param min_finger_width  0.42
param min_length        0.15
param nband_max         0.655
param pband_max         0.665
