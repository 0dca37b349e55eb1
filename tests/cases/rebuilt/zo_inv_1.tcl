# zo_inv_1 with its pull-up fingers one drawable step (0.01 um) wider than
# the start sizes, for the GDS comparison test

decision zo_inv_1 -source start
size n -fingers 1 -finger_width 0.42 -length 1
size p -fingers 3 -finger_width 0.61 -length 0.15
