magic
tech sky130A
timestamp 1
<< checkpaint >>
rect -680 653 680 664
rect -705 651 705 653
rect -711 -651 711 651
rect -705 -653 705 -651
rect -680 -664 680 -653
<< nmos >>
rect -50 -21 50 21
<< ndiff >>
rect -81 15 -50 21
rect -81 -15 -75 15
rect -58 -15 -50 15
rect -81 -21 -50 -15
rect 50 15 81 21
rect 50 -15 58 15
rect 75 -15 81 15
rect 50 -21 81 -15
<< ndiffc >>
rect -75 -15 -58 15
rect 58 -15 75 15
<< poly >>
rect -50 21 50 34
rect -50 -34 50 -21
<< locali >>
rect -75 15 -58 23
rect -75 -23 -58 -15
rect 58 15 75 23
rect 58 -23 75 -15
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.42 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.165
<< end >>
