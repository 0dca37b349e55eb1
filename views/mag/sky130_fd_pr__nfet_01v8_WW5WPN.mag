magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1326 1325 1326 1347
rect -1371 1317 1371 1325
rect -1379 -1317 1379 1317
rect -1371 -1325 1371 -1317
rect -1326 -1347 1326 -1325
<< nmos >>
rect -66 -61 66 61
<< ndiff >>
rect -94 57 -66 61
rect -119 49 -66 57
rect -119 -49 -111 49
rect -77 -49 -66 49
rect -119 -57 -66 -49
rect -94 -61 -66 -57
rect 66 57 94 61
rect 66 49 119 57
rect 66 -49 77 49
rect 111 -49 119 49
rect 66 -57 119 -49
rect 66 -61 94 -57
<< ndiffc >>
rect -111 -49 -77 49
rect 77 -49 111 49
<< poly >>
rect -66 61 66 87
rect -66 -87 66 -61
<< locali >>
rect -111 49 -77 65
rect -111 -65 -77 -49
rect 77 49 111 65
rect 77 -65 111 -49
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.61 l 0.66 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
