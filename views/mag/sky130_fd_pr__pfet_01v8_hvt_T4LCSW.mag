magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1364 -1382 1364 1382
<< nwell >>
rect -104 -122 104 122
<< pmoshvt >>
rect -15 -60 15 60
<< pdiff >>
rect -43 56 -15 60
rect -68 48 -15 56
rect -68 -48 -60 48
rect -26 -48 -15 48
rect -68 -56 -15 -48
rect -43 -60 -15 -56
rect 15 56 43 60
rect 15 48 68 56
rect 15 -48 26 48
rect 60 -48 68 48
rect 15 -56 68 -48
rect 15 -60 43 -56
<< pdiffc >>
rect -60 -48 -26 48
rect 26 -48 60 48
<< poly >>
rect -15 60 15 86
rect -15 -86 15 -60
<< locali >>
rect -60 48 -26 64
rect -60 -64 -26 -48
rect 26 48 60 64
rect 26 -64 60 -48
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.6 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
