magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1379 1314 1379 1336
rect -1433 1310 1433 1314
rect -1445 -1310 1445 1310
rect -1433 -1314 1433 -1310
rect -1379 -1336 1379 -1314
<< nmos >>
rect -119 -50 -89 50
rect -15 -50 15 50
rect 89 -50 119 50
<< ndiff >>
rect -185 38 -119 50
rect -185 -38 -173 38
rect -139 -38 -119 38
rect -185 -50 -119 -38
rect -89 38 -15 50
rect -89 -38 -69 38
rect -35 -38 -15 38
rect -89 -50 -15 -38
rect 15 38 89 50
rect 15 -38 35 38
rect 69 -38 89 38
rect 15 -50 89 -38
rect 119 38 185 50
rect 119 -38 139 38
rect 173 -38 185 38
rect 119 -50 185 -38
<< ndiffc >>
rect -173 -38 -139 38
rect -69 -38 -35 38
rect 35 -38 69 38
rect 139 -38 173 38
<< poly >>
rect -119 50 -89 76
rect -15 50 15 76
rect 89 50 119 76
rect -119 -76 -89 -50
rect -15 -76 15 -50
rect 89 -76 119 -50
<< locali >>
rect -173 38 -139 54
rect -173 -54 -139 -38
rect -69 38 -35 54
rect -69 -54 -35 -38
rect 35 38 69 54
rect 35 -54 69 -38
rect 139 38 173 54
rect 139 -54 173 -38
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 0.15 m 1 nf 3 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.165
<< end >>
