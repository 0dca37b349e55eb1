* zo_majn_1, extracted by Magic
.subckt zo_majn_1 A B C Y VGND VNB VPB VPWR
X0 VPWR__label5xt5 B__label1xt5 p2__a_195_323t1 VPB__label7xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.1162 ps=1.11 w=0.83 l=0.15
X1 VPWR__label5xt2 B__label1xt3 net_5_24_1_615__a_1048_323t0 VPB__label7xt3 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.4399 ps=1.89 w=0.83 l=0.15
X2 Y__label3xt0 C__label2xt0 n2__a_27_55t1 VNB__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.0854 pd=0.89 as=0.21197 ps=1.305 w=0.61 l=1
X3 Y__label3xt2 C__label2xt1 p2__a_195_323t3 VPB__label7xt6 sky130_fd_pr__pfet_01v8_hvt ad=0.2905 pd=1.53 as=0.1162 ps=1.11 w=0.83 l=0.15
X4 n2__a_27_55t0 B__label1xt1 VGND__label4xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.21197 pd=1.305 as=0.08845 ps=0.9 w=0.61 l=1
X5 p2__a_195_323t4 A__label0xt6 VPWR__label5xt0 VPB__label7xt7 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.21995 ps=2.19 w=0.83 l=0.15
X6 net_2_695_1_615__a_539_323t0 B__label1xt4 VPWR__label5xt3 VPB__label7xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.11205 pd=1.1 as=0.1162 ps=1.11 w=0.83 l=0.15
X7 net_6_88_1_615__a_1376_323t0 B__label1xt2 VPWR__label5xt1 VPB__label7xt4 sky130_fd_pr__pfet_01v8_hvt ad=0.11412 pd=1.105 as=0.1162 ps=1.11 w=0.83 l=0.15
X8 VGND__label4xt2 A__label0xt1 n2 VNB__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.08845 pd=0.9 as=0.16165 ps=1.75 w=0.61 l=1
X9 net_5_24_1_615 A__label0xt3 Y__label3xt6 VPB__label7xt10 sky130_fd_pr__pfet_01v8_hvt ad=0.4399 pd=1.89 as=0.2905 ps=1.53 w=0.83 l=0.15
X10 VPWR__label5xt6 A__label0xt5 p2 VPB__label7xt8 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.1162 ps=1.11 w=0.83 l=0.15
X11 Y__label3xt3 A__label0xt2 net_6_88_1_615 VPB__label7xt11 sky130_fd_pr__pfet_01v8_hvt ad=0.21995 pd=2.19 as=0.11412 ps=1.105 w=0.83 l=0.15
X12 p2__a_195_323t0 B__label1xt6 VPWR__label5xt4 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.1162 ps=1.11 w=0.83 l=0.15
X13 n1 A__label0xt0 Y__label3xt1 VNB__label6xt4 sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.82 as=0.0854 ps=0.89 w=0.61 l=1
X14 VGND__label4xt1 B__label1xt0 n1__a_1133_55t0 VNB__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.16165 pd=1.75 as=0.06405 ps=0.82 w=0.61 l=1
X15 Y__label3xt4 A__label0xt4 net_2_695_1_615 VPB__label7xt9 sky130_fd_pr__pfet_01v8_hvt ad=0.28842 pd=1.525 as=0.11205 ps=1.1 w=0.83 l=0.15
X16 p2__a_195_323t2 C__label2xt2 Y__label3xt5 VPB__label7xt5 sky130_fd_pr__pfet_01v8_hvt ad=0.1162 pd=1.11 as=0.28842 ps=1.525 w=0.83 l=0.15
Rw0 VGND__label4xn1 VGND__label4xt1 262.185
Rw1 VGND__label4xn1 VGND__label4xt0 509.636
Rw2 VGND__label4xn1 VGND__label4xt2 475.661
Rw3 VGND__label4xt0 VGND__label4xt2 60.5565
Rw4 VGND VGND__label4xn1 0.343609
Rw5 Y__label3xn1 Y__label3xt3 384.531
Rw6 Y__label3xn1 Y__label3xn3 0.00321739
Rw7 Y__label3xn1 Y__label3xt6 1731.59
Rw8 Y__label3xn1 Y__label3xt2 432.899
Rw9 Y__label3xn3 Y__label3xn5 9.88268
Rw10 Y__label3xn3 Y__label3xt5 1722.4
Rw11 Y__label3xn3 Y__label3xt4 434.483
Rw12 Y__label3xn5 Y__label3xt1 397.541
Rw13 Y__label3xn5 Y__label3xt0 397.541
Rw14 Y__label3xt4 Y__label3xt5 178.62
Rw15 Y__label3xt2 Y__label3xt6 179.96
Rw16 Y__label3xt0 Y__label3xt1 59.1832
Rw17 Y Y__label3xn5 3.05281
Rw18 VPWR__label5xn6 VPWR__label5xn7 12.978
Rw19 VPWR__label5xn6 VPWR__label5xt1 718.069
Rw20 VPWR__label5xn6 VPWR__label5xt2 718.069
Rw21 VPWR__label5xn6 VPWR__label5xn9 13.6409
Rw22 VPWR__label5xn6 VPWR__label5xt0 3258
Rw23 VPWR__label5xn7 VPWR__label5xt3 696.263
Rw24 VPWR__label5xn7 VPWR__label5xt5 696.263
Rw25 VPWR__label5xn7 VPWR__label5xn9 147.855
Rw26 VPWR__label5xn7 VPWR__label5xt0 914110
Rw27 VPWR VPWR__label5xt0 584.847
Rw28 VPWR VPWR__label5xn12 11.8917
Rw29 VPWR VPWR__label5xn9 20.7717
Rw30 VPWR VPWR__label5xn6 0.652962
Rw31 VPWR VPWR__label5xn7 183.204
Rw32 VPWR__label5xn9 VPWR__label5xt4 820.637
Rw33 VPWR__label5xn9 VPWR__label5xt6 820.637
Rw34 VPWR__label5xn9 VPWR__label5xt0 103642
Rw35 VPWR__label5xn12 VPWR__label5xt0 2154.06
Rw36 VPWR__label5xn12 VPWR__label5xn9 33.4629
Rw37 VPWR__label5xn12 VPWR__label5xt4 4986.53
Rw38 VPWR__label5xn12 VPWR__label5xt6 4986.53
Rw39 VPWR__label5xn12 VPWR__label5xn6 23.1688
Rw40 VPWR__label5xn12 VPWR__label5xn7 6500.57
Rw41 VPWR__label5xt4 VPWR__label5xt6 69.7478
Rw42 VPWR__label5xt3 VPWR__label5xt5 69.7895
Rw43 VPWR__label5xt1 VPWR__label5xt2 69.6835
Rw44 C__label2xn0 C__label2xt2 226.541
Rw45 C__label2xn0 C__label2xt0 14.7015
Rw46 C__label2xn0 C__label2xt1 309.403
Rw47 C C__label2xt1 2184.69
Rw48 C C__label2xn0 205.502
Rw49 B__label1xn2 B__label1xt4 273.942
Rw50 B__label1xn2 B__label1xt5 226.541
Rw51 B__label1xn2 B__label1xt1 14.7015
Rw52 B__label1xn2 B__label1xt6 313.374
Rw53 B__label1xn2 B__label1xn4 189.819
Rw54 B__label1xn1 B__label1xt2 250.389
Rw55 B__label1xn1 B__label1xn4 182.498
Rw56 B__label1xn1 B__label1xt3 613.028
Rw57 B__label1xn1 B__label1xt0 39.7828
Rw58 B__label1xn4 B__label1xt6 2022.39
Rw59 B__label1xt0 B__label1xt3 382.648
Rw60 B B__label1xn4 9.78874
Rw61 A__label0xn1 A__label0xt2 422.894
Rw62 A__label0xn1 A__label0xn2 0.868288
Rw63 A__label0xn1 A__label0xt3 1793.43
Rw64 A__label0xn1 A__label0xt0 213.814
Rw65 A__label0xn2 A__label0xt4 422.055
Rw66 A__label0xn2 A__label0xn5 14.8319
Rw67 A__label0xn3 A__label0xt6 226.541
Rw68 A__label0xn3 A__label0xt1 14.7015
Rw69 A__label0xn3 A__label0xt5 312.74
Rw70 A__label0xn3 A__label0xn5 189.851
Rw71 A__label0xn5 A__label0xt5 2018.3
Rw72 A__label0xt0 A__label0xt3 301.928
Rw73 A A__label0xn5 7.52991
Rw74 VPB__label7xt10 VPB__label7xt3 716.199
Rw75 VPB__label7xt10 VPB__label7xt6 503.115
Rw76 VPB__label7xt3 VPB__label7xt4 254.518
Rw77 VPB__label7xt5 VPB__label7xt9 500.156
Rw78 VPB__label7xt5 VPB__label7xt6 254.518
Rw79 VPB VPB__label7xt7 446.885
Rw80 VPB__label7xt7 VPB__label7xt8 254.518
Rw81 VPB__label7xt1 VPB__label7xt2 254.518
Rw82 VPB__label7xt2 VPB__label7xt9 248.599
Rw83 VPB__label7xt0 VPB__label7xt1 254.518
Rw84 VPB__label7xt0 VPB__label7xt8 254.518
Rw85 VPB__label7xt11 VPB__label7xt4 251.559
Rw86 VNB__label6xt0 VNB__label6xt2 4827.18
Rw87 VNB__label6xt0 VNB__label6xt3 3673.79
Rw88 VNB__label6xt2 VNB__label6xt4 3645.31
Rw89 VNB__label6xt1 VNB__label6xt4 3445.95
Rw90 VNB VNB__label6xt3 2150.16
Rw91 n1 n1__a_1133_55t0 41.312
Rw92 n2__a_27_55n0 n2__a_27_55t0 27.5415
Rw93 n2__a_27_55n0 n2__a_27_55t1 109.18
Rw94 n2 n2__a_27_55n0 431.135
Rw95 net_6_88_1_615 net_6_88_1_615__a_1376_323t0 65.2716
Rw96 net_5_24_1_615 net_5_24_1_615__a_1048_323t0 251.59
Rw97 net_2_695_1_615 net_2_695_1_615__a_539_323t0 64.0848
Rw98 p2__a_195_323n3 p2__a_195_323t0 653.123
Rw99 p2__a_195_323n3 p2__a_195_323t1 653.123
Rw100 p2__a_195_323n3 p2__a_195_323t2 655.431
Rw101 p2__a_195_323n3 p2__a_195_323t3 655.431
Rw102 p2__a_195_323t0 p2__a_195_323t1 70.0213
Rw103 p2__a_195_323t2 p2__a_195_323t3 70.0081
Rw104 p2__a_195_323n1 p2__a_195_323n3 310.413
Rw105 p2__a_195_323n1 p2__a_195_323t4 33.2294
Rw106 p2 p2__a_195_323n1 33.2294
Cw0 A__label0xn1 B__label1xn1 1.5459e-16
Cw1 A__label0xn1 C__label2xn0 3.28975e-17
Cw2 A__label0xn1 VGND__label4xn1 1.30015e-16
Cw3 A__label0xn1 VNB 1.962e-16
Cw4 A__label0xn1 VPB__label7xt10 7.39025e-17
Cw5 A__label0xn1 VPWR__label5xn12 3.20525e-17
Cw6 A__label0xn1 Y__label3xn1 7.08175e-17
Cw7 A__label0xn1 n1__a_1133_55t0 7.25e-19
Cw8 A__label0xn1 n2__a_27_55n0 4.95375e-17
Cw9 A__label0xn1 net_2_695_1_615__a_539_323t0 7.925e-19
Cw10 A__label0xn1 net_5_24_1_615__a_1048_323t0 9.625e-19
Cw11 A__label0xn1 net_6_88_1_615__a_1376_323t0 7.15e-19
Cw12 A__label0xn1 p2__a_195_323n1 1.94975e-17
Cw13 A__label0xn2 B__label1xn4 1.5459e-16
Cw14 A__label0xn2 C__label2xn0 3.28975e-17
Cw15 A__label0xn2 VGND__label4xn1 1.30015e-16
Cw16 A__label0xn2 VNB 1.962e-16
Cw17 A__label0xn2 VPB__label7xt11 7.39025e-17
Cw18 A__label0xn2 VPWR__label5xn6 3.20525e-17
Cw19 A__label0xn2 Y__label3xn1 7.08175e-17
Cw20 A__label0xn2 n1__a_1133_55t0 7.25e-19
Cw21 A__label0xn2 n2__a_27_55n0 4.95375e-17
Cw22 A__label0xn2 net_2_695_1_615__a_539_323t0 7.925e-19
Cw23 A__label0xn2 net_5_24_1_615__a_1048_323t0 9.625e-19
Cw24 A__label0xn2 net_6_88_1_615__a_1376_323t0 7.15e-19
Cw25 A__label0xn2 p2__a_195_323n3 1.94975e-17
Cw26 A__label0xn3 B__label1xn4 1.5459e-16
Cw27 A__label0xn3 C__label2xt0 3.28975e-17
Cw28 A__label0xn3 VGND__label4xn1 1.30015e-16
Cw29 A__label0xn3 VNB 1.962e-16
Cw30 A__label0xn3 VPB__label7xt5 7.39025e-17
Cw31 A__label0xn3 VPWR__label5xn6 3.20525e-17
Cw32 A__label0xn3 Y__label3xn3 7.08175e-17
Cw33 A__label0xn3 n1__a_1133_55t0 7.25e-19
Cw34 A__label0xn3 n2__a_27_55n0 4.95375e-17
Cw35 A__label0xn3 net_2_695_1_615__a_539_323t0 7.925e-19
Cw36 A__label0xn3 net_5_24_1_615__a_1048_323t0 9.625e-19
Cw37 A__label0xn3 net_6_88_1_615__a_1376_323t0 7.15e-19
Cw38 A__label0xn3 p2__a_195_323n3 1.94975e-17
Cw39 A__label0xt1 B__label1xt1 1.5459e-16
Cw40 A__label0xt1 C__label2xt1 3.28975e-17
Cw41 A__label0xt1 VGND__label4xn1 1.30015e-16
Cw42 A__label0xt1 VNB 1.962e-16
Cw43 A__label0xt1 VPB__label7xt8 7.39025e-17
Cw44 A__label0xt1 VPWR__label5xn7 3.20525e-17
Cw45 A__label0xt1 Y__label3xt5 7.08175e-17
Cw46 A__label0xt1 n1__a_1133_55t0 7.25e-19
Cw47 A__label0xt1 n2__a_27_55t1 4.95375e-17
Cw48 A__label0xt1 net_2_695_1_615__a_539_323t0 7.925e-19
Cw49 A__label0xt1 net_5_24_1_615__a_1048_323t0 9.625e-19
Cw50 A__label0xt1 net_6_88_1_615__a_1376_323t0 7.15e-19
Cw51 A__label0xt1 p2__a_195_323t1 1.94975e-17
Cw52 B__label1xn1 C__label2xn0 4.6475e-18
Cw53 B__label1xn1 VGND__label4xn1 5.10225e-17
Cw54 B__label1xn1 VNB 1.34295e-16
Cw55 B__label1xn1 VPB__label7xt10 5.963e-17
Cw56 B__label1xn1 VPWR__label5xn12 8.645e-17
Cw57 B__label1xn1 Y__label3xn1 5.6505e-17
Cw58 B__label1xn1 n2__a_27_55n0 1.88875e-17
Cw59 B__label1xn1 net_2_695_1_615__a_539_323t0 8.575e-19
Cw60 B__label1xn1 net_5_24_1_615__a_1048_323t0 3.3775e-18
Cw61 B__label1xn1 net_6_88_1_615__a_1376_323t0 3.8e-19
Cw62 B__label1xn1 p2__a_195_323n1 4.93475e-17
Cw63 B__label1xn4 C__label2xn0 4.6475e-18
Cw64 B__label1xn4 C__label2xt0 4.6475e-18
Cw65 B__label1xn4 VGND__label4xn1 1.02045e-16
Cw66 B__label1xn4 VNB 2.6859e-16
Cw67 B__label1xn4 VPB__label7xt11 5.963e-17
Cw68 B__label1xn4 VPB__label7xt5 5.963e-17
Cw69 B__label1xn4 VPWR__label5xn6 1.729e-16
Cw70 B__label1xn4 Y__label3xn1 5.6505e-17
Cw71 B__label1xn4 Y__label3xn3 5.6505e-17
Cw72 B__label1xn4 n2__a_27_55n0 3.7775e-17
Cw73 B__label1xn4 net_2_695_1_615__a_539_323t0 1.715e-18
Cw74 B__label1xn4 net_5_24_1_615__a_1048_323t0 6.755e-18
Cw75 B__label1xn4 net_6_88_1_615__a_1376_323t0 7.6e-19
Cw76 B__label1xn4 p2__a_195_323n3 9.8695e-17
Cw77 B__label1xt1 C__label2xt1 4.6475e-18
Cw78 B__label1xt1 VGND__label4xn1 5.10225e-17
Cw79 B__label1xt1 VNB 1.34295e-16
Cw80 B__label1xt1 VPB__label7xt8 5.963e-17
Cw81 B__label1xt1 VPWR__label5xn7 8.645e-17
Cw82 B__label1xt1 Y__label3xt5 5.6505e-17
Cw83 B__label1xt1 n2__a_27_55t1 1.88875e-17
Cw84 B__label1xt1 net_2_695_1_615__a_539_323t0 8.575e-19
Cw85 B__label1xt1 net_5_24_1_615__a_1048_323t0 3.3775e-18
Cw86 B__label1xt1 net_6_88_1_615__a_1376_323t0 3.8e-19
Cw87 B__label1xt1 p2__a_195_323t1 4.93475e-17
Cw88 C__label2xn0 VGND__label4xn1 3.806e-17
Cw89 C__label2xn0 VNB 7.8055e-17
Cw90 C__label2xn0 VPB__label7xt10 2.52575e-17
Cw91 C__label2xn0 VPB__label7xt11 2.52575e-17
Cw92 C__label2xn0 VPWR__label5xn12 6.9625e-18
Cw93 C__label2xn0 VPWR__label5xn6 6.9625e-18
Cw94 C__label2xn0 Y__label3xn1 5.1565e-17
Cw95 C__label2xn0 n2__a_27_55n0 6.915e-18
Cw96 C__label2xn0 p2__a_195_323n1 8.4975e-18
Cw97 C__label2xn0 p2__a_195_323n3 8.4975e-18
Cw98 C__label2xt0 VGND__label4xn1 1.903e-17
Cw99 C__label2xt0 VNB 3.90275e-17
Cw100 C__label2xt0 VPB__label7xt5 2.52575e-17
Cw101 C__label2xt0 VPWR__label5xn6 6.9625e-18
Cw102 C__label2xt0 Y__label3xn3 2.57825e-17
Cw103 C__label2xt0 n2__a_27_55n0 3.4575e-18
Cw104 C__label2xt0 p2__a_195_323n3 8.4975e-18
Cw105 C__label2xt1 VGND__label4xn1 1.903e-17
Cw106 C__label2xt1 VNB 3.90275e-17
Cw107 C__label2xt1 VPB__label7xt8 2.52575e-17
Cw108 C__label2xt1 VPWR__label5xn7 6.9625e-18
Cw109 C__label2xt1 Y__label3xt5 2.57825e-17
Cw110 C__label2xt1 n2__a_27_55t1 3.4575e-18
Cw111 C__label2xt1 p2__a_195_323t1 8.4975e-18
Cw112 VGND__label4xn1 VNB 8.6773e-16
Cw113 VGND__label4xn1 VPB__label7xt10 8.2375e-18
Cw114 VGND__label4xn1 VPB__label7xt11 8.2375e-18
Cw115 VGND__label4xn1 VPB__label7xt5 8.2375e-18
Cw116 VGND__label4xn1 VPB__label7xt8 8.2375e-18
Cw117 VGND__label4xn1 VPWR__label5xn12 1.4745e-17
Cw118 VGND__label4xn1 VPWR__label5xn6 2.949e-17
Cw119 VGND__label4xn1 VPWR__label5xn7 1.4745e-17
Cw120 VGND__label4xn1 Y__label3xn1 8.799e-17
Cw121 VGND__label4xn1 Y__label3xn3 4.3995e-17
Cw122 VGND__label4xn1 Y__label3xt5 4.3995e-17
Cw123 VGND__label4xn1 n1__a_1133_55t0 6.8e-18
Cw124 VGND__label4xn1 n2__a_27_55n0 3.21015e-16
Cw125 VGND__label4xn1 n2__a_27_55t1 1.07005e-16
Cw126 VGND__label4xn1 net_5_24_1_615__a_1048_323t0 4.59e-18
Cw127 VGND__label4xn1 net_6_88_1_615__a_1376_323t0 1.66e-18
Cw128 VGND__label4xn1 p2__a_195_323n1 3.85e-19
Cw129 VGND__label4xn1 p2__a_195_323n3 7.7e-19
Cw130 VGND__label4xn1 p2__a_195_323t1 3.85e-19
Cw131 VNB VPB__label7xt10 3.9483e-16
Cw132 VNB VPB__label7xt11 3.9483e-16
Cw133 VNB VPB__label7xt5 3.9483e-16
Cw134 VNB VPB__label7xt8 3.9483e-16
Cw135 VNB VPWR__label5xn12 1.76043e-16
Cw136 VNB VPWR__label5xn6 3.52085e-16
Cw137 VNB VPWR__label5xn7 1.76043e-16
Cw138 VNB Y__label3xn1 3.517e-17
Cw139 VNB Y__label3xn3 1.7585e-17
Cw140 VNB Y__label3xt5 1.7585e-17
Cw141 VNB n2__a_27_55n0 3.01575e-17
Cw142 VNB n2__a_27_55t1 1.00525e-17
Cw143 VNB p2__a_195_323n1 9.7e-19
Cw144 VNB p2__a_195_323n3 1.94e-18
Cw145 VNB p2__a_195_323t1 9.7e-19
Cw146 VPB__label7xt10 VPWR__label5xn12 6.712e-17
Cw147 VPB__label7xt10 Y__label3xn1 1.98025e-17
Cw148 VPB__label7xt10 n2__a_27_55n0 2.8825e-18
Cw149 VPB__label7xt10 p2__a_195_323n1 6.7425e-18
Cw150 VPB__label7xt11 VPWR__label5xn6 6.712e-17
Cw151 VPB__label7xt11 Y__label3xn1 1.98025e-17
Cw152 VPB__label7xt11 n2__a_27_55n0 2.8825e-18
Cw153 VPB__label7xt11 p2__a_195_323n3 6.7425e-18
Cw154 VPB__label7xt5 VPWR__label5xn6 6.712e-17
Cw155 VPB__label7xt5 Y__label3xn3 1.98025e-17
Cw156 VPB__label7xt5 n2__a_27_55n0 2.8825e-18
Cw157 VPB__label7xt5 p2__a_195_323n3 6.7425e-18
Cw158 VPB__label7xt8 VPWR__label5xn7 6.712e-17
Cw159 VPB__label7xt8 Y__label3xt5 1.98025e-17
Cw160 VPB__label7xt8 n2__a_27_55t1 2.8825e-18
Cw161 VPB__label7xt8 p2__a_195_323t1 6.7425e-18
Cw162 VPWR__label5xn12 Y__label3xn1 8.964e-17
Cw163 VPWR__label5xn12 n2__a_27_55n0 6.855e-18
Cw164 VPWR__label5xn12 net_2_695_1_615__a_539_323t0 2.87e-18
Cw165 VPWR__label5xn12 net_5_24_1_615__a_1048_323t0 1.1885e-17
Cw166 VPWR__label5xn12 net_6_88_1_615__a_1376_323t0 3.53e-18
Cw167 VPWR__label5xn12 p2__a_195_323n1 1.79668e-16
Cw168 VPWR__label5xn6 Y__label3xn1 8.964e-17
Cw169 VPWR__label5xn6 Y__label3xn3 8.964e-17
Cw170 VPWR__label5xn6 n2__a_27_55n0 1.371e-17
Cw171 VPWR__label5xn6 net_2_695_1_615__a_539_323t0 5.74e-18
Cw172 VPWR__label5xn6 net_5_24_1_615__a_1048_323t0 2.377e-17
Cw173 VPWR__label5xn6 net_6_88_1_615__a_1376_323t0 7.06e-18
Cw174 VPWR__label5xn6 p2__a_195_323n3 3.59335e-16
Cw175 VPWR__label5xn7 Y__label3xt5 8.964e-17
Cw176 VPWR__label5xn7 n2__a_27_55t1 6.855e-18
Cw177 VPWR__label5xn7 net_2_695_1_615__a_539_323t0 2.87e-18
Cw178 VPWR__label5xn7 net_5_24_1_615__a_1048_323t0 1.1885e-17
Cw179 VPWR__label5xn7 net_6_88_1_615__a_1376_323t0 3.53e-18
Cw180 VPWR__label5xn7 p2__a_195_323t1 1.79668e-16
Cw181 Y__label3xn1 n1__a_1133_55t0 2.195e-18
Cw182 Y__label3xn1 n2__a_27_55n0 1.321e-17
Cw183 Y__label3xn1 net_2_695_1_615__a_539_323t0 3.54e-18
Cw184 Y__label3xn1 net_5_24_1_615__a_1048_323t0 1.497e-17
Cw185 Y__label3xn1 net_6_88_1_615__a_1376_323t0 5.55e-18
Cw186 Y__label3xn1 p2__a_195_323n1 5.99225e-17
Cw187 Y__label3xn1 p2__a_195_323n3 5.99225e-17
Cw188 Y__label3xn3 n1__a_1133_55t0 1.0975e-18
Cw189 Y__label3xn3 n2__a_27_55n0 6.605e-18
Cw190 Y__label3xn3 net_2_695_1_615__a_539_323t0 1.77e-18
Cw191 Y__label3xn3 net_5_24_1_615__a_1048_323t0 7.485e-18
Cw192 Y__label3xn3 net_6_88_1_615__a_1376_323t0 2.775e-18
Cw193 Y__label3xn3 p2__a_195_323n3 5.99225e-17
Cw194 Y__label3xt5 n1__a_1133_55t0 1.0975e-18
Cw195 Y__label3xt5 n2__a_27_55t1 6.605e-18
Cw196 Y__label3xt5 net_2_695_1_615__a_539_323t0 1.77e-18
Cw197 Y__label3xt5 net_5_24_1_615__a_1048_323t0 7.485e-18
Cw198 Y__label3xt5 net_6_88_1_615__a_1376_323t0 2.775e-18
Cw199 Y__label3xt5 p2__a_195_323t1 5.99225e-17
Cw200 n2__a_27_55n0 net_2_695_1_615__a_539_323t0 1.77e-18
Cw201 n2__a_27_55n0 p2__a_195_323n1 7.9e-18
Cw202 n2__a_27_55n0 p2__a_195_323n3 1.58e-17
Cw203 n2__a_27_55t1 net_2_695_1_615__a_539_323t0 5.9e-19
Cw204 n2__a_27_55t1 p2__a_195_323t1 7.9e-18
Cw205 net_2_695_1_615__a_539_323t0 p2__a_195_323n1 1.2475e-18
Cw206 net_2_695_1_615__a_539_323t0 p2__a_195_323n3 2.495e-18
Cw207 net_2_695_1_615__a_539_323t0 p2__a_195_323t1 1.2475e-18
Cw208 net_5_24_1_615__a_1048_323t0 p2__a_195_323n1 5.6e-19
Cw209 net_5_24_1_615__a_1048_323t0 p2__a_195_323n3 1.12e-18
Cw210 net_5_24_1_615__a_1048_323t0 p2__a_195_323t1 5.6e-19
.ends zo_majn_1
