magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1338 -1386 1364 1386
<< nwell >>
rect -78 -126 77 126
<< pmoshvt >>
rect -42 -64 -12 64
<< pdiff >>
rect -70 -64 -42 64
rect -12 60 16 64
rect -12 52 41 60
rect -12 -52 -1 52
rect 33 -52 41 52
rect -12 -60 41 -52
rect -12 -64 16 -60
<< pdiffc >>
rect -1 -52 33 52
<< poly >>
rect -42 64 -12 90
rect -42 -90 -12 -64
<< locali >>
rect -1 52 33 68
rect -1 -68 33 -52
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_hvt
string library sky130
string parameters w 0.64 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 drain_proc ::zonal::layout::bare_drain
<< end >>
