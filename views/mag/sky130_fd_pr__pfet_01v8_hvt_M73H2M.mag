magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1481 -1382 1481 1382
<< nwell >>
rect -221 -122 221 122
<< pmoshvt >>
rect -119 -60 -89 60
rect -15 -60 15 60
rect 89 -60 119 60
<< pdiff >>
rect -185 48 -119 60
rect -185 -48 -173 48
rect -139 -48 -119 48
rect -185 -60 -119 -48
rect -89 48 -15 60
rect -89 -48 -69 48
rect -35 -48 -15 48
rect -89 -60 -15 -48
rect 15 48 89 60
rect 15 -48 35 48
rect 69 -48 89 48
rect 15 -60 89 -48
rect 119 48 185 60
rect 119 -48 139 48
rect 173 -48 185 48
rect 119 -60 185 -48
<< pdiffc >>
rect -173 -48 -139 48
rect -69 -48 -35 48
rect 35 -48 69 48
rect 139 -48 173 48
<< poly >>
rect -119 60 -89 86
rect -15 60 15 86
rect 89 60 119 86
rect -119 -86 -89 -60
rect -15 -86 15 -60
rect 89 -86 119 -60
<< locali >>
rect -173 48 -139 64
rect -173 -64 -139 -48
rect -69 48 -35 64
rect -69 -64 -35 -48
rect 35 48 69 64
rect 35 -64 69 -48
rect 139 48 173 64
rect 139 -64 173 -48
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.6 l 0.15 m 1 nf 3 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.165
<< end >>
