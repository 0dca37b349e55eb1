# ==============================================================================
# corners.tcl  Process corners of the characterisation and benches
# ==============================================================================

# The same corners as the kit's tt_025C_1v80 and ss_100C_1v60 Liberty files,
# so that every figure has a kit neighbour.
corner tt  -process tt  -vdd 1.8  -temp 25
corner ss  -process ss  -vdd 1.6  -temp 100
