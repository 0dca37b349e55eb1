magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1360 1314 1360 1336
rect -1405 1306 1405 1314
rect -1413 -1306 1413 1306
rect -1405 -1314 1405 -1306
rect -1360 -1336 1360 -1314
<< nmos >>
rect -100 -50 100 50
<< ndiff >>
rect -128 46 -100 50
rect -153 38 -100 46
rect -153 -38 -145 38
rect -111 -38 -100 38
rect -153 -46 -100 -38
rect -128 -50 -100 -46
rect 100 46 128 50
rect 100 38 153 46
rect 100 -38 111 38
rect 145 -38 153 38
rect 100 -46 153 -38
rect 100 -50 128 -46
<< ndiffc >>
rect -145 -38 -111 38
rect 111 -38 145 38
<< poly >>
rect -100 50 100 76
rect -100 -76 100 -50
<< locali >>
rect -145 38 -111 54
rect -145 -54 -111 -38
rect 111 38 145 54
rect 111 -54 145 -38
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
