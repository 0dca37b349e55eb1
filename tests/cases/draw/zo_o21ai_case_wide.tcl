# zo_o21ai_case at wide sizes: nfets 2 x 0.61/1.0 um, pfets 4 x 0.83 um

decision zo_o21ai_case -source sweep
size n -fingers 2 -finger_width 0.61 -length 1
size p -fingers 4 -finger_width 0.83 -length 0.15
