# ==============================================================================
# substitution.tcl  Command substitution reaching for exec
# ==============================================================================

cell [exec touch /tmp/zonal-case-escaped] -height 1 -drive 1
