# zo_o22ai_case at random sizes: nfets 3 x 0.51/0.15 um, pfets 3 x 0.70 um

decision zo_o22ai_case -source sweep
size n -fingers 3 -finger_width 0.51 -length 0.15
size p -fingers 3 -finger_width 0.7 -length 0.15
