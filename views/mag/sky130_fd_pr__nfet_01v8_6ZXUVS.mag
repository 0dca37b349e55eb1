magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1387 1314 1360 1336
rect -1387 1310 1405 1314
rect -1415 1306 1405 1310
rect -1415 -1306 1413 1306
rect -1415 -1310 1405 -1306
rect -1387 -1314 1405 -1310
rect -1387 -1336 1360 -1314
<< nmos >>
rect -127 -50 73 50
<< ndiff >>
rect -155 -50 -127 50
rect 73 46 101 50
rect 73 38 126 46
rect 73 -38 84 38
rect 118 -38 126 38
rect 73 -46 126 -38
rect 73 -50 101 -46
<< ndiffc >>
rect 84 -38 118 38
<< poly >>
rect -127 50 73 76
rect -127 -76 73 -50
<< locali >>
rect 84 38 118 54
rect 84 -54 118 -38
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 drain_proc ::zonal::layout::bare_drain
<< end >>
