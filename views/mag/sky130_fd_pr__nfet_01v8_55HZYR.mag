magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1460 1306 1460 1328
rect -1505 1298 1505 1306
rect -1513 -1298 1513 1298
rect -1505 -1306 1505 -1298
rect -1460 -1328 1460 -1306
<< nmos >>
rect -200 -42 200 42
<< ndiff >>
rect -228 38 -200 42
rect -253 30 -200 38
rect -253 -30 -245 30
rect -211 -30 -200 30
rect -253 -38 -200 -30
rect -228 -42 -200 -38
rect 200 38 228 42
rect 200 30 253 38
rect 200 -30 211 30
rect 245 -30 253 30
rect 200 -38 253 -30
rect 200 -42 228 -38
<< ndiffc >>
rect -245 -30 -211 30
rect 211 -30 245 30
<< poly >>
rect -200 42 200 68
rect -200 -68 200 -42
<< locali >>
rect -245 30 -211 46
rect -245 -46 -211 -30
rect 211 30 245 46
rect 211 -46 245 -30
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.42 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02
<< end >>
