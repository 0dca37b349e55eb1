# zo_majn_1 with three fingers in nc and pc at L = 0.15 um and the widest
# bands, where Y's channel crossing from its last n contact finds the n
# track's mcon on one side and two gate via stacks on the other

decision zo_majn_1 -source probe
size nab -fingers 1 -finger_width 0.61 -length 0.15
size nc  -fingers 3 -finger_width 0.61 -length 0.15
size pab -fingers 1 -finger_width 0.8  -length 0.15
size pc  -fingers 3 -finger_width 0.8  -length 0.15
