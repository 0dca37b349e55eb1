# zo_o22ai_case at random sizes: nfets 1 x 0.42/0.15 um, pfets 3 x 0.73 um

decision zo_o22ai_case -source sweep
size n -fingers 1 -finger_width 0.42 -length 0.15
size p -fingers 3 -finger_width 0.73 -length 0.15
