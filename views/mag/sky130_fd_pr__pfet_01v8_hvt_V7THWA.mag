magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1364 -1405 1364 1405
<< nwell >>
rect -104 -145 104 145
<< pmoshvt >>
rect -15 -83 15 83
<< pdiff >>
rect -43 79 -15 83
rect -68 71 -15 79
rect -68 -71 -60 71
rect -26 -71 -15 71
rect -68 -79 -15 -71
rect -43 -83 -15 -79
rect 15 79 43 83
rect 15 71 68 79
rect 15 -71 26 71
rect 60 -71 68 71
rect 15 -79 68 -71
rect 15 -83 43 -79
<< pdiffc >>
rect -60 -71 -26 71
rect 26 -71 60 71
<< poly >>
rect -15 83 15 109
rect -15 -109 15 -83
<< locali >>
rect -60 71 -26 87
rect -60 -87 -26 -71
rect 26 71 60 87
rect 26 -87 60 -71
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.83 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
