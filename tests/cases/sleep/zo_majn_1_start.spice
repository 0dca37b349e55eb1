* zo_majn_1, extracted by Magic
.subckt zo_majn_1 A B C Y VGND VNB VPB VPWR
X0 p1 A__label0xt2 Y__label5xt3 VPB__label7xt10 sky130_fd_pr__pfet_01v8_hvt ad=0.318 pd=1.66 as=0.21 ps=1.3 w=0.6 l=0.15
X1 VPWR__label2xt0 B__label3xt4 p2__a_27_369t1 VPB__label7xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X2 n2__a_28_55t0 B__label3xt1 VGND__label1xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X3 p2__a_27_369t7 A__label0xt4 VPWR__label2xt4 VPB__label7xt8 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X4 p2__a_27_369t2 B__label3xt3 VPWR__label2xt2 VPB__label7xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X5 Y__label5xt1 C__label4xt3 p2__a_27_369t3 VPB__label7xt4 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X6 VPWR__label2xt5 A__label0xt5 p2__a_27_369t6 VPB__label7xt7 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.159 ps=1.73 w=0.6 l=0.15
X7 VGND__label1xt1 A__label0xt1 n2 VNB__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.1325 ps=1.53 w=0.5 l=1
X8 n1 A__label0xt0 Y__label5xt5 VNB__label6xt4 sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=1
X9 VPWR__label2xt6 A__label0xt3 p2 VPB__label7xt9 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X10 VGND__label1xt2 B__label3xt0 n1__a_1053_55t0 VNB__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.0525 ps=0.71 w=0.5 l=1
X11 p2__a_27_369t4 C__label4xt2 Y__label5xt2 VPB__label7xt5 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X12 VPWR__label2xt3 B__label3xt2 p1__a_968_369t0 VPB__label7xt3 sky130_fd_pr__pfet_01v8_hvt ad=0.159 pd=1.73 as=0.318 ps=1.66 w=0.6 l=0.15
X13 p2__a_27_369t0 B__label3xt5 VPWR__label2xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.15
X14 Y__label5xt0 C__label4xt1 p2__a_27_369t5 VPB__label7xt6 sky130_fd_pr__pfet_01v8_hvt ad=0.21 pd=1.3 as=0.084 ps=0.88 w=0.6 l=0.15
X15 Y__label5xt4 C__label4xt0 n2__a_28_55t1 VNB__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0725 ps=0.79 w=0.5 l=1
Rw0 VGND__label1xn1 VGND__label1xt2 262.94
Rw1 VGND__label1xn1 VGND__label1xt0 507.167
Rw2 VGND__label1xn1 VGND__label1xt1 473.357
Rw3 VGND__label1xt0 VGND__label1xt1 74.919
Rw4 VGND VGND__label1xn1 0.344908
Rw5 Y__label5xn2 Y__label5xn4 9.88268
Rw6 Y__label5xn2 Y__label5xt2 1301.76
Rw7 Y__label5xn2 Y__label5xt1 1301.76
Rw8 Y__label5xn0 Y__label5xn2 627.433
Rw9 Y__label5xn0 Y__label5xt3 183.868
Rw10 Y__label5xn0 Y__label5xt0 45.9672
Rw11 Y__label5xn4 Y__label5xt5 403.6
Rw12 Y__label5xn4 Y__label5xt4 403.6
Rw13 Y__label5xt1 Y__label5xt2 95.2996
Rw14 Y__label5xt4 Y__label5xt5 73.3037
Rw15 Y Y__label5xn4 5.0968
Rw16 VPWR__label2xn6 VPWR__label2xt3 676.244
Rw17 VPWR__label2xn6 VPWR__label2xn8 0.2675
Rw18 VPWR__label2xn6 VPWR__label2xn9 77.4787
Rw19 VPWR__label2xn6 VPWR__label2xt2 1674.67
Rw20 VPWR__label2xn6 VPWR__label2xt0 1674.67
Rw21 VPWR__label2xn12 VPWR__label2xt4 1289.76
Rw22 VPWR__label2xn12 VPWR__label2xt5 1289.76
Rw23 VPWR__label2xn12 VPWR__label2xn8 20.8298
Rw24 VPWR__label2xn12 VPWR__label2xn9 195.299
Rw25 VPWR__label2xn12 VPWR__label2xt1 55750.4
Rw26 VPWR__label2xn12 VPWR__label2xt6 55750.4
Rw27 VPWR__label2xt4 VPWR__label2xt5 95.3321
Rw28 VPWR__label2xt1 VPWR__label2xt6 95.3102
Rw29 VPWR__label2xt0 VPWR__label2xt2 95.2727
Rw30 VPWR__label2xn9 VPWR__label2xt1 1454.19
Rw31 VPWR__label2xn9 VPWR__label2xt6 1454.19
Rw32 VPWR__label2xn9 VPWR__label2xt2 18377.6
Rw33 VPWR__label2xn9 VPWR__label2xt0 18377.6
Rw34 VPWR__label2xn8 VPWR__label2xn9 7.65987
Rw35 VPWR__label2xn8 VPWR__label2xt2 9031.45
Rw36 VPWR__label2xn8 VPWR__label2xt0 9031.45
Rw37 VPWR__label2xn8 VPWR__label2xt1 23024.9
Rw38 VPWR__label2xn8 VPWR__label2xt6 23024.9
Rw39 VPWR VPWR__label2xn12 10.0179
Rw40 VPWR VPWR__label2xn8 0.366114
Rw41 VPWR VPWR__label2xn9 163.043
Rw42 VPWR VPWR__label2xt1 46542.5
Rw43 VPWR VPWR__label2xt6 46542.5
Rw44 C__label4xn0 C__label4xt1 301.839
Rw45 C__label4xn0 C__label4xt2 263.493
Rw46 C__label4xn0 C__label4xt0 12.0505
Rw47 C__label4xn0 C__label4xt3 334.536
Rw48 C C__label4xt3 2939.33
Rw49 C C__label4xn0 195.402
Rw50 B__label3xn1 B__label3xt3 301.839
Rw51 B__label3xn1 B__label3xt4 263.493
Rw52 B__label3xn1 B__label3xt1 12.0505
Rw53 B__label3xn1 B__label3xt5 337.413
Rw54 B__label3xn1 B__label3xn3 180.947
Rw55 B__label3xn0 B__label3xt2 271.447
Rw56 B__label3xn0 B__label3xn3 182.2
Rw57 B__label3xn0 B__label3xt0 30.6075
Rw58 B__label3xn3 B__label3xt5 2721.89
Rw59 B B__label3xn3 9.78874
Rw60 A__label0xn0 A__label0xt3 301.839
Rw61 A__label0xn0 A__label0xt4 263.493
Rw62 A__label0xn0 A__label0xt1 12.0505
Rw63 A__label0xn0 A__label0xt5 335.387
Rw64 A__label0xn2 A__label0xt2 271.447
Rw65 A__label0xn2 A__label0xt0 30.6075
Rw66 A A__label0xn2 172.625
Rw67 A A__label0xt5 2871.09
Rw68 A A__label0xn0 190.865
Rw69 VPB__label7xt10 VPB__label7xt3 716.199
Rw70 VPB__label7xt10 VPB__label7xt6 503.115
Rw71 VPB__label7xt5 VPB__label7xt6 254.518
Rw72 VPB__label7xt4 VPB__label7xt5 254.518
Rw73 VPB__label7xt2 VPB__label7xt4 254.518
Rw74 VPB__label7xt1 VPB__label7xt2 254.518
Rw75 VPB__label7xt0 VPB__label7xt1 254.518
Rw76 VPB__label7xt0 VPB__label7xt9 254.518
Rw77 VPB__label7xt8 VPB__label7xt9 254.518
Rw78 VPB__label7xt7 VPB__label7xt8 254.518
Rw79 VPB VPB__label7xt7 195.327
Rw80 VNB__label6xt0 VNB__label6xt2 3673.79
Rw81 VNB__label6xt0 VNB__label6xt3 3673.79
Rw82 VNB__label6xt2 VNB__label6xt4 3645.31
Rw83 VNB__label6xt1 VNB__label6xt4 3445.95
Rw84 VNB VNB__label6xt3 2164.4
Rw85 n1 n1__a_1053_55t0 50.4005
Rw86 n2__a_28_55n0 n2__a_28_55t0 33.6005
Rw87 n2__a_28_55n0 n2__a_28_55t1 36.0005
Rw88 n2 n2__a_28_55n0 428.911
Rw89 p1 p1__a_968_369t0 348.034
Rw90 p2__a_27_369t2 p2__a_27_369t3 95.4541
Rw91 p2__a_27_369n6 p2__a_27_369t2 1246.61
Rw92 p2__a_27_369n6 p2__a_27_369t3 1246.61
Rw93 p2__a_27_369n6 p2__a_27_369t4 1247.55
Rw94 p2__a_27_369n6 p2__a_27_369t5 1247.55
Rw95 p2__a_27_369n4 p2__a_27_369n6 0.467891
Rw96 p2__a_27_369n4 p2__a_27_369t0 1246.61
Rw97 p2__a_27_369n4 p2__a_27_369t1 1246.61
Rw98 p2__a_27_369n2 p2__a_27_369n4 0.467891
Rw99 p2__a_27_369n2 p2__a_27_369t6 646.759
Rw100 p2__a_27_369n2 p2__a_27_369t7 1246.61
Rw101 p2__a_27_369t4 p2__a_27_369t5 95.4514
Rw102 p2__a_27_369t0 p2__a_27_369t1 95.4541
Rw103 p2 p2__a_27_369n2 1246.61
Rw104 p2 p2__a_27_369t7 95.4541
Cw0 A__label0xn0 B__label3xn0 9.03775e-17
Cw1 A__label0xn0 C__label4xn0 2.19175e-17
Cw2 A__label0xn0 VGND__label1xn1 8.8225e-17
Cw3 A__label0xn0 VNB 1.53778e-16
Cw4 A__label0xn0 VPB__label7xt1 7.04125e-17
Cw5 A__label0xn0 VPWR__label2xn12 2.86675e-17
Cw6 A__label0xn0 Y__label5xn0 3.31325e-17
Cw7 A__label0xn0 n2__a_28_55n0 4.516e-17
Cw8 A__label0xn0 p1__a_968_369t0 4.425e-19
Cw9 A__label0xn0 p2__a_27_369n2 1.5885e-17
Cw10 A__label0xn2 B__label3xn3 9.03775e-17
Cw11 A__label0xn2 C__label4xn0 2.19175e-17
Cw12 A__label0xn2 VGND__label1xn1 8.8225e-17
Cw13 A__label0xn2 VNB 1.53778e-16
Cw14 A__label0xn2 VPB__label7xt3 7.04125e-17
Cw15 A__label0xn2 VPWR__label2xn6 2.86675e-17
Cw16 A__label0xn2 Y__label5xn2 3.31325e-17
Cw17 A__label0xn2 n2__a_28_55n0 4.516e-17
Cw18 A__label0xn2 p1__a_968_369t0 4.425e-19
Cw19 A__label0xn2 p2__a_27_369n4 1.5885e-17
Cw20 A__label0xt0 B__label3xn3 9.03775e-17
Cw21 A__label0xt0 C__label4xt0 2.19175e-17
Cw22 A__label0xt0 VGND__label1xn1 8.8225e-17
Cw23 A__label0xt0 VNB 1.53778e-16
Cw24 A__label0xt0 VPB__label7xt4 7.04125e-17
Cw25 A__label0xt0 VPWR__label2xn6 2.86675e-17
Cw26 A__label0xt0 Y__label5xn2 3.31325e-17
Cw27 A__label0xt0 n2__a_28_55n0 4.516e-17
Cw28 A__label0xt0 p1__a_968_369t0 4.425e-19
Cw29 A__label0xt0 p2__a_27_369n6 1.5885e-17
Cw30 A__label0xt2 B__label3xt1 9.03775e-17
Cw31 A__label0xt2 C__label4xt2 2.19175e-17
Cw32 A__label0xt2 VGND__label1xn1 8.8225e-17
Cw33 A__label0xt2 VNB 1.53778e-16
Cw34 A__label0xt2 VPB__label7xt8 7.04125e-17
Cw35 A__label0xt2 VPWR__label2xn8 2.86675e-17
Cw36 A__label0xt2 Y__label5xt3 3.31325e-17
Cw37 A__label0xt2 n2__a_28_55t0 4.516e-17
Cw38 A__label0xt2 p1__a_968_369t0 4.425e-19
Cw39 A__label0xt2 p2__a_27_369t4 1.5885e-17
Cw40 B__label3xn0 C__label4xn0 2.6065e-17
Cw41 B__label3xn0 VGND__label1xn1 4.96475e-17
Cw42 B__label3xn0 VNB 1.55105e-16
Cw43 B__label3xn0 VPB__label7xt1 7.67575e-17
Cw44 B__label3xn0 VPWR__label2xn12 7.5225e-17
Cw45 B__label3xn0 Y__label5xn0 1.81775e-17
Cw46 B__label3xn0 n2__a_28_55n0 1.7855e-17
Cw47 B__label3xn0 p1__a_968_369t0 3.66e-18
Cw48 B__label3xn0 p2__a_27_369n2 4.54225e-17
Cw49 B__label3xn3 C__label4xn0 2.6065e-17
Cw50 B__label3xn3 C__label4xt0 2.6065e-17
Cw51 B__label3xn3 VGND__label1xn1 9.9295e-17
Cw52 B__label3xn3 VNB 3.1021e-16
Cw53 B__label3xn3 VPB__label7xt3 7.67575e-17
Cw54 B__label3xn3 VPB__label7xt4 7.67575e-17
Cw55 B__label3xn3 VPWR__label2xn6 1.5045e-16
Cw56 B__label3xn3 Y__label5xn2 3.6355e-17
Cw57 B__label3xn3 n2__a_28_55n0 3.571e-17
Cw58 B__label3xn3 p1__a_968_369t0 7.32e-18
Cw59 B__label3xn3 p2__a_27_369n4 4.54225e-17
Cw60 B__label3xn3 p2__a_27_369n6 4.54225e-17
Cw61 B__label3xt1 C__label4xt2 2.6065e-17
Cw62 B__label3xt1 VGND__label1xn1 4.96475e-17
Cw63 B__label3xt1 VNB 1.55105e-16
Cw64 B__label3xt1 VPB__label7xt8 7.67575e-17
Cw65 B__label3xt1 VPWR__label2xn8 7.5225e-17
Cw66 B__label3xt1 Y__label5xt3 1.81775e-17
Cw67 B__label3xt1 n2__a_28_55t0 1.7855e-17
Cw68 B__label3xt1 p1__a_968_369t0 3.66e-18
Cw69 B__label3xt1 p2__a_27_369t4 4.54225e-17
Cw70 C__label4xn0 VGND__label1xn1 3.772e-17
Cw71 C__label4xn0 VNB 8.697e-17
Cw72 C__label4xn0 VPB__label7xt1 3.87475e-17
Cw73 C__label4xn0 VPB__label7xt3 3.87475e-17
Cw74 C__label4xn0 VPWR__label2xn12 8.69e-18
Cw75 C__label4xn0 VPWR__label2xn6 8.69e-18
Cw76 C__label4xn0 Y__label5xn0 3.213e-17
Cw77 C__label4xn0 Y__label5xn2 3.213e-17
Cw78 C__label4xn0 n2__a_28_55n0 1.048e-17
Cw79 C__label4xn0 p2__a_27_369n2 8.215e-18
Cw80 C__label4xn0 p2__a_27_369n4 8.215e-18
Cw81 C__label4xt0 VGND__label1xn1 1.886e-17
Cw82 C__label4xt0 VNB 4.3485e-17
Cw83 C__label4xt0 VPB__label7xt4 3.87475e-17
Cw84 C__label4xt0 VPWR__label2xn6 8.69e-18
Cw85 C__label4xt0 Y__label5xn2 3.213e-17
Cw86 C__label4xt0 n2__a_28_55n0 5.24e-18
Cw87 C__label4xt0 p2__a_27_369n6 8.215e-18
Cw88 C__label4xt2 VGND__label1xn1 1.886e-17
Cw89 C__label4xt2 VNB 4.3485e-17
Cw90 C__label4xt2 VPB__label7xt8 3.87475e-17
Cw91 C__label4xt2 VPWR__label2xn8 8.69e-18
Cw92 C__label4xt2 Y__label5xt3 3.213e-17
Cw93 C__label4xt2 n2__a_28_55t0 5.24e-18
Cw94 C__label4xt2 p2__a_27_369t4 8.215e-18
Cw95 VGND__label1xn1 VNB 7.6111e-16
Cw96 VGND__label1xn1 VPB__label7xt1 1.02825e-17
Cw97 VGND__label1xn1 VPB__label7xt3 1.02825e-17
Cw98 VGND__label1xn1 VPB__label7xt4 1.02825e-17
Cw99 VGND__label1xn1 VPB__label7xt8 1.02825e-17
Cw100 VGND__label1xn1 VPWR__label2xn12 2.09975e-17
Cw101 VGND__label1xn1 VPWR__label2xn6 4.1995e-17
Cw102 VGND__label1xn1 VPWR__label2xn8 2.09975e-17
Cw103 VGND__label1xn1 Y__label5xn0 2.7305e-17
Cw104 VGND__label1xn1 Y__label5xn2 5.461e-17
Cw105 VGND__label1xn1 Y__label5xt3 2.7305e-17
Cw106 VGND__label1xn1 n1__a_1053_55t0 5.73e-18
Cw107 VGND__label1xn1 n2__a_28_55n0 3.08498e-16
Cw108 VGND__label1xn1 n2__a_28_55t0 1.02833e-16
Cw109 VGND__label1xn1 p1__a_968_369t0 6.46e-18
Cw110 VGND__label1xn1 p2__a_27_369n2 2.6575e-18
Cw111 VGND__label1xn1 p2__a_27_369n4 2.6575e-18
Cw112 VGND__label1xn1 p2__a_27_369n6 2.6575e-18
Cw113 VGND__label1xn1 p2__a_27_369t4 2.6575e-18
Cw114 VNB VPB__label7xt1 3.50533e-16
Cw115 VNB VPB__label7xt3 3.50533e-16
Cw116 VNB VPB__label7xt4 3.50533e-16
Cw117 VNB VPB__label7xt8 3.50533e-16
Cw118 VNB VPWR__label2xn12 1.57505e-16
Cw119 VNB VPWR__label2xn6 3.1501e-16
Cw120 VNB VPWR__label2xn8 1.57505e-16
Cw121 VNB Y__label5xn0 1.0275e-17
Cw122 VNB Y__label5xn2 2.055e-17
Cw123 VNB Y__label5xt3 1.0275e-17
Cw124 VNB n2__a_28_55n0 2.8875e-17
Cw125 VNB n2__a_28_55t0 9.625e-18
Cw126 VNB p2__a_27_369n2 8e-18
Cw127 VNB p2__a_27_369n4 8e-18
Cw128 VNB p2__a_27_369n6 8e-18
Cw129 VNB p2__a_27_369t4 8e-18
Cw130 VPB__label7xt1 VPWR__label2xn12 5.965e-17
Cw131 VPB__label7xt1 Y__label5xn0 1.491e-17
Cw132 VPB__label7xt1 n2__a_28_55n0 2.5525e-18
Cw133 VPB__label7xt1 p2__a_27_369n2 1.07525e-17
Cw134 VPB__label7xt3 VPWR__label2xn6 5.965e-17
Cw135 VPB__label7xt3 Y__label5xn2 1.491e-17
Cw136 VPB__label7xt3 n2__a_28_55n0 2.5525e-18
Cw137 VPB__label7xt3 p2__a_27_369n4 1.07525e-17
Cw138 VPB__label7xt4 VPWR__label2xn6 5.965e-17
Cw139 VPB__label7xt4 Y__label5xn2 1.491e-17
Cw140 VPB__label7xt4 n2__a_28_55n0 2.5525e-18
Cw141 VPB__label7xt4 p2__a_27_369n6 1.07525e-17
Cw142 VPB__label7xt8 VPWR__label2xn8 5.965e-17
Cw143 VPB__label7xt8 Y__label5xt3 1.491e-17
Cw144 VPB__label7xt8 n2__a_28_55t0 2.5525e-18
Cw145 VPB__label7xt8 p2__a_27_369t4 1.07525e-17
Cw146 VPWR__label2xn12 Y__label5xn0 2.2275e-17
Cw147 VPWR__label2xn12 n1__a_1053_55t0 3.075e-19
Cw148 VPWR__label2xn12 n2__a_28_55n0 6.025e-19
Cw149 VPWR__label2xn12 p1__a_968_369t0 9.6525e-18
Cw150 VPWR__label2xn12 p2__a_27_369n2 2.0916e-16
Cw151 VPWR__label2xn6 Y__label5xn2 4.455e-17
Cw152 VPWR__label2xn6 n1__a_1053_55t0 6.15e-19
Cw153 VPWR__label2xn6 n2__a_28_55n0 1.205e-18
Cw154 VPWR__label2xn6 p1__a_968_369t0 1.9305e-17
Cw155 VPWR__label2xn6 p2__a_27_369n4 2.0916e-16
Cw156 VPWR__label2xn6 p2__a_27_369n6 2.0916e-16
Cw157 VPWR__label2xn8 Y__label5xt3 2.2275e-17
Cw158 VPWR__label2xn8 n1__a_1053_55t0 3.075e-19
Cw159 VPWR__label2xn8 n2__a_28_55t0 6.025e-19
Cw160 VPWR__label2xn8 p1__a_968_369t0 9.6525e-18
Cw161 VPWR__label2xn8 p2__a_27_369t4 2.0916e-16
Cw162 Y__label5xn0 n1__a_1053_55t0 5.55e-19
Cw163 Y__label5xn0 n2__a_28_55n0 5.79e-18
Cw164 Y__label5xn0 p1__a_968_369t0 2.0025e-18
Cw165 Y__label5xn0 p2__a_27_369n2 5.37325e-17
Cw166 Y__label5xn2 n1__a_1053_55t0 1.11e-18
Cw167 Y__label5xn2 n2__a_28_55n0 1.158e-17
Cw168 Y__label5xn2 p1__a_968_369t0 4.005e-18
Cw169 Y__label5xn2 p2__a_27_369n4 5.37325e-17
Cw170 Y__label5xn2 p2__a_27_369n6 5.37325e-17
Cw171 Y__label5xt3 n1__a_1053_55t0 5.55e-19
Cw172 Y__label5xt3 n2__a_28_55t0 5.79e-18
Cw173 Y__label5xt3 p1__a_968_369t0 2.0025e-18
Cw174 Y__label5xt3 p2__a_27_369t4 5.37325e-17
Cw175 n2__a_28_55n0 p2__a_27_369n2 1.601e-17
Cw176 n2__a_28_55n0 p2__a_27_369n4 1.601e-17
Cw177 n2__a_28_55n0 p2__a_27_369n6 1.601e-17
Cw178 n2__a_28_55t0 p2__a_27_369t4 1.601e-17
Cw179 p1__a_968_369t0 p2__a_27_369n2 5.6e-19
Cw180 p1__a_968_369t0 p2__a_27_369n4 5.6e-19
Cw181 p1__a_968_369t0 p2__a_27_369n6 5.6e-19
Cw182 p1__a_968_369t0 p2__a_27_369t4 5.6e-19
.ends zo_majn_1
