# zo_majn_1 at its start sizes with the A-B nfet stack drawn as two devices
# in series each, a four-high string whose two middle gates are bare

decision zo_majn_1 -source start
size nab -fingers 1 -finger_width 0.5 -length 1 -stack 2
size nc  -fingers 1 -finger_width 0.5 -length 1
size pab -fingers 1 -finger_width 0.6 -length 0.15
size pc  -fingers 3 -finger_width 0.6 -length 0.15
