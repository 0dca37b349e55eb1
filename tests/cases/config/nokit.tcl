# ==============================================================================
# nokit.tcl  Template drawn for the made-up kit nokit
# ==============================================================================

param kit               nokit
param min_finger_width  0.42
param min_length        0.15
param grid              0.005
param nband_max         0.655
param pband_max         0.665
