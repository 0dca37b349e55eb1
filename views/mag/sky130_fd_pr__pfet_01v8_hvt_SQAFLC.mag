magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1347 -1386 1347 1386
<< nwell >>
rect -87 -126 87 126
<< pmoshvt >>
rect -15 -64 15 64
<< pdiff >>
rect -43 18 -15 64
rect -51 -18 -15 18
rect -43 -64 -15 -18
rect 15 18 43 64
rect 15 -18 51 18
rect 15 -64 43 -18
<< poly >>
rect -15 64 15 90
rect -15 -90 15 -64
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.64 l 0.15 m 1 nf 1 diffcov 20 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 contact_size 0
<< end >>
