# zo_nor4_case at random sizes: nfets 1 x 0.59/0.15 um, pfets 3 x 0.66 um

decision zo_nor4_case -source sweep
size n -fingers 1 -finger_width 0.59 -length 0.15
size p -fingers 3 -finger_width 0.66 -length 0.15
