magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2640 1852
rect -1298 -999 2678 1842
rect -1260 -1308 2640 -999
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 0 1380 203
<< ndiff >>
rect 28 55 1348 155
<< pdiff >>
rect 27 369 1263 489
<< poly >>
rect 80 265 110 343
rect 166 265 196 343
rect 252 265 282 343
rect 80 249 282 265
rect 80 215 121 249
rect 155 215 282 249
rect 80 199 282 215
rect 338 265 368 343
rect 424 265 454 343
rect 510 265 540 343
rect 338 249 540 265
rect 338 215 379 249
rect 413 215 540 249
rect 338 199 540 215
rect 596 265 626 343
rect 682 265 712 343
rect 768 265 798 343
rect 938 265 968 343
rect 1180 265 1210 343
rect 596 249 798 265
rect 596 215 637 249
rect 671 215 798 249
rect 596 199 798 215
rect 853 249 1053 265
rect 853 215 936 249
rect 970 215 1053 249
rect 81 181 281 199
rect 339 181 539 199
rect 597 181 797 199
rect 853 181 1053 215
rect 1095 249 1295 265
rect 1095 215 1178 249
rect 1212 215 1295 249
rect 1095 181 1295 215
<< polycont >>
rect 121 215 155 249
rect 379 215 413 249
rect 637 215 671 249
rect 936 215 970 249
rect 1178 215 1212 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 35 462 69 493
rect 35 365 69 428
rect 121 365 155 527
rect 207 462 241 493
rect 207 365 241 428
rect 293 365 327 527
rect 379 462 413 493
rect 379 365 413 428
rect 465 365 499 527
rect 551 462 585 493
rect 551 365 585 428
rect 637 358 671 493
rect 723 462 757 493
rect 723 365 757 428
rect 809 358 843 493
rect 1221 365 1255 527
rect 105 215 121 249
rect 155 215 171 249
rect 363 215 379 249
rect 413 215 431 249
rect 621 215 637 249
rect 671 215 707 249
rect 920 215 936 249
rect 970 215 986 249
rect 1162 215 1178 249
rect 1212 215 1228 249
rect 36 116 70 159
rect 36 51 70 82
rect 292 17 326 159
rect 550 116 584 159
rect 550 51 584 82
rect 765 116 842 159
rect 765 82 808 116
rect 765 51 842 82
rect 1306 17 1340 159
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 35 428 69 462
rect 207 428 241 462
rect 379 428 413 462
rect 551 428 585 462
rect 723 428 757 462
rect 637 324 671 358
rect 809 324 843 358
rect 121 215 155 249
rect 379 215 413 249
rect 936 215 970 249
rect 1178 215 1212 249
rect 36 82 70 116
rect 550 82 584 116
rect 808 82 842 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
<< metal1 >>
rect 0 561 1380 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 0 496 1380 527
rect 23 462 769 468
rect 23 428 35 462
rect 69 428 207 462
rect 241 428 379 462
rect 413 428 551 462
rect 585 428 723 462
rect 757 428 769 462
rect 23 422 769 428
rect 625 358 855 364
rect 625 324 637 358
rect 671 324 809 358
rect 843 324 855 358
rect 625 318 855 324
rect 106 206 112 258
rect 164 206 170 258
rect 364 206 370 258
rect 422 206 428 258
rect 802 122 848 318
rect 921 206 927 258
rect 979 206 985 258
rect 1163 206 1169 258
rect 1221 206 1227 258
rect 24 116 82 122
rect 24 82 36 116
rect 70 104 82 116
rect 538 116 596 122
rect 538 104 550 116
rect 70 82 550 104
rect 584 82 596 116
rect 24 76 596 82
rect 796 116 854 122
rect 796 82 808 116
rect 842 82 854 116
rect 796 76 854 82
rect 0 17 1380 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< via1 >>
rect 112 249 164 258
rect 112 215 121 249
rect 121 215 155 249
rect 155 215 164 249
rect 112 206 164 215
rect 370 249 422 258
rect 370 215 379 249
rect 379 215 413 249
rect 413 215 422 249
rect 370 206 422 215
rect 927 249 979 258
rect 927 215 936 249
rect 936 215 970 249
rect 970 215 979 249
rect 927 206 979 215
rect 1169 249 1221 258
rect 1169 215 1178 249
rect 1178 215 1212 249
rect 1212 215 1221 249
rect 1169 206 1221 215
<< metal2 >>
rect 382 286 1209 314
rect 382 258 410 286
rect 1181 258 1209 286
rect 106 206 112 258
rect 164 206 170 258
rect 364 206 370 258
rect 422 206 428 258
rect 921 206 927 258
rect 979 206 985 258
rect 1163 206 1169 258
rect 1221 206 1227 258
rect 124 178 152 206
rect 939 178 967 206
rect 124 150 967 178
use sky130_fd_pr__nfet_01v8_R538J3  MN1_1
timestamp 1
transform 1 0 953 0 1 105
box -136 -76 136 76
use sky130_fd_pr__nfet_01v8_6ZXUVS  MN2_1
timestamp 1
transform 1 0 1222 0 1 105
box -155 -76 126 76
use sky130_fd_pr__nfet_01v8_6ZXUVS  MN3_1
timestamp 1
transform 1 0 724 0 1 105
box -155 -76 126 76
use sky130_fd_pr__nfet_01v8_65VRXZ  MN4_1
timestamp 1
transform 1 0 181 0 1 105
box -153 -76 153 76
use sky130_fd_pr__nfet_01v8_6ZXUVS  MN5_1
timestamp 1
transform 1 0 466 0 1 105
box -155 -76 126 76
use sky130_fd_pr__pfet_01v8_hvt_FNAUZU  MP1_1
timestamp 1
transform 1 0 953 0 1 429
box -87 -122 87 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP2_1
timestamp 1
transform 1 0 1222 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP3_1
timestamp 1
transform 1 0 638 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP3_2
timestamp 1
transform 1 0 724 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP3_3
timestamp 1
transform 1 0 810 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_T4LCSW  MP4_1
timestamp 1
transform 1 0 95 0 1 429
box -104 -122 104 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP4_2
timestamp 1
transform 1 0 208 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP4_3
timestamp 1
transform 1 0 294 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP5_1
timestamp 1
transform 1 0 380 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP5_2
timestamp 1
transform 1 0 466 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP5_3
timestamp 1
transform 1 0 552 0 1 429
box -78 -122 77 122
<< labels >>
flabel viali 121 215 155 249 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 413 215 431 249 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 673 215 707 249 0 FreeSans 0 0 0 0 C
port 3 nsew signal input
flabel locali 765 88 799 122 0 FreeSans 0 0 0 0 Y
port 4 nsew signal output
flabel metal1 29 -17 63 17 0 FreeSans 0 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell 29 0 63 17 0 FreeSans 0 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 0 0 0 0 VPWR
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1380 544
string generator zonal draw, from cells/zo_majn_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
string MASKHINTS_STDCELL 0 0 1380 544
<< end >>
