# ==============================================================================
# cell_twice.tcl  Two cell commands
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
cell zo_other -height 1 -drive 1
