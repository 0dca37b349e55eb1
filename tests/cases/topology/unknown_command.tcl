# ==============================================================================
# unknown_command.tcl  A command the reader does not offer
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A} {Y}
colour red
