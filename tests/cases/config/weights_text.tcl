# ==============================================================================
# weights_text.tcl  A weight given as a word
# ==============================================================================

weight sleep   1.0
weight energy  1.0
weight delay   1.0
weight area    half
