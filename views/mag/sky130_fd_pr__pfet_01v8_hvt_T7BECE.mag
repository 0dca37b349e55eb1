magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1364 -1386 1364 1386
<< nwell >>
rect -104 -126 104 126
<< pmoshvt >>
rect -15 -64 15 64
<< pdiff >>
rect -43 60 -15 64
rect -68 52 -15 60
rect -68 -52 -60 52
rect -26 -52 -15 52
rect -68 -60 -15 -52
rect -43 -64 -15 -60
rect 15 60 43 64
rect 15 52 68 60
rect 15 -52 26 52
rect 60 -52 68 52
rect 15 -60 68 -52
rect 15 -64 43 -60
<< pdiffc >>
rect -60 -52 -26 52
rect 26 -52 60 52
<< poly >>
rect -15 64 15 90
rect -15 -90 15 -64
<< locali >>
rect -60 52 -26 68
rect -60 -68 -26 -52
rect 26 52 60 68
rect 26 -68 60 -52
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.64 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
