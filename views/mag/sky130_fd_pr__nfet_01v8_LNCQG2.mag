magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1275 1314 1275 1336
rect -1325 1310 1325 1314
rect -1337 -1310 1337 1310
rect -1325 -1314 1325 -1310
rect -1275 -1336 1275 -1314
<< nmos >>
rect -15 -50 15 50
<< ndiff >>
rect -77 38 -15 50
rect -77 -38 -65 38
rect -31 -38 -15 38
rect -77 -50 -15 -38
rect 15 38 77 50
rect 15 -38 31 38
rect 65 -38 77 38
rect 15 -50 77 -38
<< ndiffc >>
rect -65 -38 -31 38
rect 31 -38 65 38
<< poly >>
rect -15 50 15 76
rect -15 -76 15 -50
<< locali >>
rect -65 38 -31 54
rect -65 -54 -31 -38
rect 31 38 65 54
rect 31 -54 65 -38
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.165
<< end >>
