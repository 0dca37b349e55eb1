magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1338 -1382 1364 1382
<< nwell >>
rect -78 -122 77 122
<< pmoshvt >>
rect -42 -60 -12 60
<< pdiff >>
rect -70 -60 -42 60
rect -12 56 16 60
rect -12 48 41 56
rect -12 -48 -1 48
rect 33 -48 41 48
rect -12 -56 41 -48
rect -12 -60 16 -56
<< pdiffc >>
rect -1 -48 33 48
<< poly >>
rect -42 60 -12 86
rect -42 -86 -12 -60
<< locali >>
rect -1 48 33 64
rect -1 -64 33 -48
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.6 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 drain_proc ::zonal::layout::bare_drain
<< end >>
