magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1321 1321 1321 1347
rect -1349 1278 1349 1321
rect -1357 -1278 1357 1278
rect -1349 -1321 1349 -1278
rect -1321 -1347 1321 -1321
<< nmos >>
rect -61 -61 61 61
<< ndiff >>
rect -89 18 -61 61
rect -97 -18 -61 18
rect -89 -61 -61 -18
rect 61 18 89 61
rect 61 -18 97 18
rect 61 -61 89 -18
<< poly >>
rect -61 61 61 87
rect -61 -87 61 -61
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.61 l 0.61 m 1 nf 1 diffcov 20 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 contact_size 0
<< end >>
