magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1348 1325 1321 1347
rect -1348 1321 1366 1325
rect -1376 1317 1366 1321
rect -1376 -1317 1374 1317
rect -1376 -1321 1366 -1317
rect -1348 -1325 1366 -1321
rect -1348 -1347 1321 -1325
<< nmos >>
rect -88 -61 34 61
<< ndiff >>
rect -116 -61 -88 61
rect 34 57 62 61
rect 34 49 87 57
rect 34 -49 45 49
rect 79 -49 87 49
rect 34 -57 87 -49
rect 34 -61 62 -57
<< ndiffc >>
rect 45 -49 79 49
<< poly >>
rect -88 61 34 87
rect -88 -87 34 -61
<< locali >>
rect 45 49 79 65
rect 45 -65 79 -49
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.61 l 0.61 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 drain_proc ::zonal::layout::bare_drain
<< end >>
