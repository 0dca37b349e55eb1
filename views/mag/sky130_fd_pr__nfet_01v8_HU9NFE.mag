magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1353 1325 1326 1347
rect -1353 1321 1371 1325
rect -1381 1317 1371 1321
rect -1381 -1317 1379 1317
rect -1381 -1321 1371 -1317
rect -1353 -1325 1371 -1321
rect -1353 -1347 1326 -1325
<< nmos >>
rect -93 -61 39 61
<< ndiff >>
rect -121 -61 -93 61
rect 39 57 67 61
rect 39 49 92 57
rect 39 -49 50 49
rect 84 -49 92 49
rect 39 -57 92 -49
rect 39 -61 67 -57
<< ndiffc >>
rect 50 -49 84 49
<< poly >>
rect -93 61 39 87
rect -93 -87 39 -61
<< locali >>
rect 50 49 84 65
rect 50 -65 84 -49
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.61 l 0.66 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 drain_proc ::zonal::layout::bare_drain
<< end >>
