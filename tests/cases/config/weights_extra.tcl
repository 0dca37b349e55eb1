# ==============================================================================
# weights_extra.tcl  A weight the sizing loop does not know
# ==============================================================================

weight sleep   1.0
weight energy  1.0
weight leakage 1.0
weight delay   1.0
weight area    0.5
