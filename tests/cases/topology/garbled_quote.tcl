# ==============================================================================
# garbled_quote.tcl  A neighbour name with an open quote
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
neighbour "sky130_fd_sc_hd__inv_1
function Y {!A}
