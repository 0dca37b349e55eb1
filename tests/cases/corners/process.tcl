# ==============================================================================
# process.tcl  Corner with a process the kit has no section for
# ==============================================================================

corner tt  -process tt     -vdd 1.8  -temp 25
corner xx  -process nokit  -vdd 1.6  -temp 100
