# ==============================================================================
# zo_inv_1_notch.tcl  Inverter whose output crossing left a met1 notch
# ==============================================================================
# The balanced candidate of the reference search at Ln = 0.35 um.  Its output
# vertical stood 0.07 um from its own n mcon, above the thin n track, and
# both of signoff's decks found met1.2.
decision zo_inv_1 -source reference
size n -fingers 1 -finger_width 0.42 -length 0.35
size p -fingers 4 -finger_width 0.83 -length 0.15
