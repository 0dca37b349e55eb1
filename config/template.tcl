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

# nfets stand on nband_bottom and pfets hang from pband_top.  The maxima are
# the widest fingers that doc/probes/bands.sh draws clean in zo_majn_1 with
# signoff's drc (doc/probes/bands.txt): 0.62 um nfets fail, and above
# 0.83 um a pfet's own n-well from gencell leaves the row's n-well, which the
# generator refuses.  The gate row's poly contacts keep licon.14 from the
# n band's top and licon.9 from psdm, which starts at 1.355 um.
param nband_bottom      0.275
param nband_max         0.61
param pband_top         2.445
param pband_max         0.83

# ------------------------------------------------------------------------------
# Tracks, as centre lines
# ------------------------------------------------------------------------------

param n_track           0.495
param gate_row          1.16
param p_inner_track     1.705
param p_outer_track     2.225

# ------------------------------------------------------------------------------
# Floors and grid
# ------------------------------------------------------------------------------

param min_finger_width  0.42
param min_length        0.15
param grid              0.005

# ------------------------------------------------------------------------------
# Runs between the block's taps, in sites
# ------------------------------------------------------------------------------

# The platform places a tap every 28 um in each row, staggered by 14 um
# between rows, which leaves about 27.1 um in one row and 13.3 um in a row
# pair.  A wider cell passes its own checks and has no legal place.
param tap_run_sites         59
param tap_run_sites_double  29
