# zo_nor3_case at minimum sizes: nfets 1 x 0.42/0.15 um, pfets 1 x 0.42 um

decision zo_nor3_case -source sweep
size n -fingers 1 -finger_width 0.42 -length 0.15
size p -fingers 1 -finger_width 0.42 -length 0.15
