# zo_a21oi_case at medium sizes: nfets 1 x 0.52/0.5 um, pfets 2 x 0.6 um

decision zo_a21oi_case -source sweep
size n -fingers 1 -finger_width 0.52 -length 0.5
size p -fingers 2 -finger_width 0.6 -length 0.15
