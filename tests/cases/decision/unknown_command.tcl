# ==============================================================================
# unknown_command.tcl  A decision that tries to source a file
# ==============================================================================

decision zo_inv_1 -source start
source /etc/hostname
