# zo_inv_1 with a pull-up finger width that is an odd multiple of 0.005 um

decision zo_inv_1 -source start
size n -fingers 1 -finger_width 0.42 -length 1
size p -fingers 3 -finger_width 0.595 -length 0.15
