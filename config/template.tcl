# ==============================================================================
# template.tcl  Row geometry shared by every cell, in um
# ==============================================================================

param kit               sky130A

# ------------------------------------------------------------------------------
# Site and rails
# ------------------------------------------------------------------------------

param site_width        0.46
param height            2.72
param track_offset      0.23
param rail_width        0.48
param rail_li_width     0.17

# ------------------------------------------------------------------------------
# Wells and implants, full width as in sky130_fd_sc_hd
# ------------------------------------------------------------------------------

param nwell_bottom      1.305
param nwell_top         2.91
param nsdm_bottom      -0.19
param nsdm_top          1.015
param psdm_bottom       1.355
param psdm_top          2.91
param hvtp_bottom       1.25
param hvtp_top          2.72

# ------------------------------------------------------------------------------
# Diffusion bands
# ------------------------------------------------------------------------------

# nfets stand on nband_bottom and pfets hang from pband_top.  The bottom and
# top keep every contact strip 0.17 um of li1 away from the rails.  An nfet
# band above 0.61 um lets Magic grow nsdm past the band's 1.015 um edge, and
# the step that this leaves near a cell side broke nsdm spacing at 0.65 um
# where the first diffusion lay 0.14 um from the side.  The pfet band is set
# by li1 spacing to the gate row's pads: doc/probes/bands.sh draws zo_majn_1
# with every finger of one band widened in 0.01 um steps and runs signoff's
# drc, and 0.81 um pfets fail (doc/probes/bands.txt).
param nband_bottom      0.275
param nband_max         0.61
param pband_top         2.445
param pband_max         0.8

# ------------------------------------------------------------------------------
# Tracks, as centre lines
# ------------------------------------------------------------------------------

param n_outer_track     0.495
param n_inner_track     0.865
param gate_row          1.285
param p_inner_track     1.705
param p_outer_track     2.225

# ------------------------------------------------------------------------------
# Floors and grid
# ------------------------------------------------------------------------------

param min_finger_width  0.42
param min_length        0.15
param grid              0.005
