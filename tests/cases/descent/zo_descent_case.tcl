# ==============================================================================
# zo_descent_case.tcl  Inverter of the descent tests, never drawn
# ==============================================================================

cell zo_descent_case -height 1 -drive 1
pins {A} {Y}
function Y {!A}

device MN nfet Y A VGND -group n
device MP pfet Y A VPWR -group p

# The descent tests set their own starts, and their figures come from the
# test file's cost model, so these sizes are only the topology's floor.
group n -fingers 1 -finger_width 0.42 -length 0.15 -free {width} -stackable
group p -fingers 1 -finger_width 0.42 -length 0.15 -free {fingers width}

sleep {A 0} {A 1}
neighbour sky130_fd_sc_hd__inv_1
