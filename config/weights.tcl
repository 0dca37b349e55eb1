# ==============================================================================
# weights.tcl  Cost weights of the sizing loop
# ==============================================================================

weight sleep   1.0
weight energy  1.0
weight delay   1.0
weight area    0.5
