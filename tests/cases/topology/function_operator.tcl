# ==============================================================================
# function_operator.tcl  A function with an operator outside the language
# ==============================================================================

cell zo_case -height 1 -drive 1
pins {A B} {Y}
function Y {!(A + B)}
