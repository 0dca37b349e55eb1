# zo_majn_1 at the study's sizes under a reference at Ln = 2.0 um: nfets of
# one 0.53 um finger at L = 0.15 um in both groups, pfets of four 0.79 um
# fingers in both groups

decision zo_majn_1 -source study
size nab -fingers 1 -finger_width 0.53 -length 0.15
size nc  -fingers 1 -finger_width 0.53 -length 0.15
size pab -fingers 4 -finger_width 0.79 -length 0.15
size pc  -fingers 4 -finger_width 0.79 -length 0.15
