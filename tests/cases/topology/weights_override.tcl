# ==============================================================================
# weights_override.tcl  A weights override with a negative weight
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
weights {sleep 1 energy -1 delay 1 area 1}
