# zo_majn_1 near the sized mirror of the feasibility study (widths rounded to
# 0.01 um), which must draw once series stacks of several fingers are routed

decision zo_majn_1 -source start
size nab -fingers 3  -finger_width 0.56 -length 1
size nc  -fingers 4  -finger_width 0.52 -length 1
size pab -fingers 9  -finger_width 0.6  -length 0.15
size pc  -fingers 15 -finger_width 0.6  -length 0.15
