# ==============================================================================
# weights_zero.tcl  Every weight zero
# ==============================================================================

weight sleep   0
weight energy  0.0
weight delay   0
weight area    0
