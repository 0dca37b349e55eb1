# ==============================================================================
# characterise.tcl  Table indices and edge windows of the characteriser
# ==============================================================================

# ------------------------------------------------------------------------------
# Table indices
# ------------------------------------------------------------------------------

# The indices of the kit's inv_1.  Slews are 20 to 80% times in ns, and loads
# are in pF for a cell of drive 1 and are multiplied by the cell's drive.
#
# Seven by seven was chosen from a timed run: bin/zonal liberty on the
# extracted zo_majn_1 (16 devices, 588 transients a corner), tt and ss side
# by side on 2 cores, took 48.2 s at tt and 45.8 s at ss, 94 core-seconds
# against about 140 a cell for views, extraction and Liberty at both corners.
param slews             {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
param loads             {0.0005 0.00133517 0.00356533 0.00952062 0.0254232 0.0678883 0.181284}

# ------------------------------------------------------------------------------
# Pin capacitance point
# ------------------------------------------------------------------------------

# Charge over swing hardly depends on the point once the output has settled,
# so one entry of the tables above is used, at drive 1.
param capacitance_slew  0.0531329
param capacitance_load  0.0005

# ------------------------------------------------------------------------------
# Edge windows
# ------------------------------------------------------------------------------

# Each edge gets its full input ramp plus settle_floor ns plus settle_slope ns
# per pF of load at drive 1.  zo_majn_1 at ss took 37 ns to fall within 1% of
# its rail into 0.18 pF, so the slope is about twice that.  A run whose output
# is not within settle_share of VDD at the end of a window fails.
param settle_floor      3
param settle_slope      400
param settle_share      0.01

# The step is capped at the window over this count.  zo_majn_1 at ss with 50
# stayed within 0.25% of a run with 1,000.
param steps             50
