# ==============================================================================
# zo_nor2_case_below.tcl  zo_nor2_case one growth step below its rise bound
# ==============================================================================
# The last infeasible point of the feasibility phase from zo_nor2_case's
# start under tests/cases/draw/zo_inv_1_balanced.tcl (2 x 0.83 um pull-ups,
# rise over the bound at tt); one more finger meets it.
decision zo_nor2_case -source start
size n -fingers 1 -finger_width 0.42 -length 0.15
size p -fingers 2 -finger_width 0.83 -length 0.15
