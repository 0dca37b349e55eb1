magic
tech sky130A
timestamp 1
<< checkpaint >>
rect -680 655 680 668
rect -694 638 694 655
rect -698 -638 698 638
rect -694 -655 694 -638
rect -680 -668 680 -655
<< nmos >>
rect -50 -25 50 25
<< ndiff >>
rect -64 8 -50 25
rect -68 -8 -50 8
rect -64 -25 -50 -8
rect 50 8 64 25
rect 50 -8 68 8
rect 50 -25 64 -8
<< poly >>
rect -50 25 50 38
rect -50 -38 50 -25
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 1 m 1 nf 1 diffcov 20 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 min_allc 0 gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 contact_size 0
<< end >>
