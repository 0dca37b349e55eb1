magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1373 -1382 1373 1382
<< nwell >>
rect -113 -122 113 122
<< pmoshvt >>
rect -15 -60 15 60
<< pdiff >>
rect -77 48 -15 60
rect -77 -48 -65 48
rect -31 -48 -15 48
rect -77 -60 -15 -48
rect 15 48 77 60
rect 15 -48 31 48
rect 65 -48 77 48
rect 15 -60 77 -48
<< pdiffc >>
rect -65 -48 -31 48
rect 31 -48 65 48
<< poly >>
rect -15 60 15 86
rect -15 -86 15 -60
<< locali >>
rect -65 48 -31 64
rect -65 -64 -31 -48
rect 31 48 65 64
rect 31 -64 65 -48
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.6 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.165
<< end >>
