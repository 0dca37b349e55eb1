magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 3100 1852
rect -1298 -999 3138 1842
rect -1260 -1308 3100 -999
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 0 0 1840 203
<< ndiff >>
rect 27 55 1682 177
<< pdiff >>
rect 78 361 1807 489
rect 778 349 998 361
rect 1336 349 1807 361
<< poly >>
rect 131 265 161 335
rect 217 265 247 335
rect 303 265 333 335
rect 389 265 419 335
rect 80 249 419 265
rect 80 215 172 249
rect 206 215 419 249
rect 80 199 419 215
rect 475 265 505 335
rect 561 265 591 335
rect 647 265 677 335
rect 733 265 763 335
rect 831 265 861 323
rect 915 265 945 323
rect 1013 265 1043 335
rect 1099 265 1129 335
rect 1185 265 1215 335
rect 1271 265 1301 335
rect 1389 265 1419 323
rect 1553 265 1583 323
rect 1639 265 1669 323
rect 1724 265 1754 323
rect 475 249 861 265
rect 475 215 516 249
rect 550 215 861 249
rect 475 199 861 215
rect 903 249 957 265
rect 903 215 913 249
rect 947 215 957 249
rect 903 199 957 215
rect 1013 249 1301 265
rect 1013 215 1054 249
rect 1088 215 1301 249
rect 1013 199 1301 215
rect 1343 249 1465 265
rect 1343 215 1387 249
rect 1421 215 1465 249
rect 1343 199 1465 215
rect 1507 249 1669 265
rect 1507 215 1594 249
rect 1628 215 1669 249
rect 1507 199 1669 215
rect 1712 249 1766 265
rect 1712 215 1722 249
rect 1756 215 1766 249
rect 1712 199 1766 215
<< polycont >>
rect 172 215 206 249
rect 516 215 550 249
rect 913 215 947 249
rect 1054 215 1088 249
rect 1387 215 1421 249
rect 1594 215 1628 249
rect 1722 215 1756 249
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
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 86 357 120 527
rect 172 462 206 493
rect 172 357 206 428
rect 258 357 292 527
rect 344 462 378 493
rect 344 357 378 428
rect 430 357 464 527
rect 516 462 550 493
rect 516 357 550 428
rect 602 357 636 527
rect 688 462 722 493
rect 688 357 722 428
rect 786 345 820 527
rect 956 358 990 493
rect 1054 462 1088 493
rect 1054 357 1088 428
rect 1140 358 1174 493
rect 1226 462 1260 493
rect 1226 357 1260 428
rect 1344 358 1378 493
rect 1594 345 1628 527
rect 1765 358 1799 493
rect 156 215 172 249
rect 206 215 247 249
rect 489 215 516 249
rect 550 215 566 249
rect 897 215 913 249
rect 947 215 963 249
rect 1038 215 1054 249
rect 1088 215 1104 249
rect 1371 215 1387 249
rect 1421 215 1437 249
rect 1578 215 1594 249
rect 1628 215 1644 249
rect 1706 215 1722 249
rect 1756 215 1772 249
rect 35 116 69 181
rect 35 51 69 82
rect 223 17 257 181
rect 653 116 687 181
rect 653 51 687 82
rect 1191 116 1259 181
rect 1225 82 1259 116
rect 1191 51 1259 82
rect 1640 17 1674 181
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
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
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 172 428 206 462
rect 344 428 378 462
rect 516 428 550 462
rect 688 428 722 462
rect 956 324 990 358
rect 1054 428 1088 462
rect 1140 324 1174 358
rect 1226 428 1260 462
rect 1344 324 1378 358
rect 1765 324 1799 358
rect 172 215 206 249
rect 516 215 550 249
rect 913 215 947 249
rect 1387 215 1421 249
rect 1594 215 1628 249
rect 1722 215 1756 249
rect 35 82 69 116
rect 653 82 687 116
rect 1191 82 1225 116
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
<< metal1 >>
rect 0 561 1840 592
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
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 0 496 1840 527
rect 160 462 1272 468
rect 160 428 172 462
rect 206 428 344 462
rect 378 428 516 462
rect 550 428 688 462
rect 722 428 1054 462
rect 1088 428 1226 462
rect 1260 428 1272 462
rect 160 422 1272 428
rect 944 358 1811 364
rect 944 324 956 358
rect 990 324 1140 358
rect 1174 324 1344 358
rect 1378 324 1765 358
rect 1799 324 1811 358
rect 944 318 1811 324
rect 157 206 163 258
rect 215 206 221 258
rect 501 206 507 258
rect 559 206 565 258
rect 898 206 904 258
rect 956 206 962 258
rect 1185 122 1231 318
rect 1372 206 1378 258
rect 1430 206 1436 258
rect 1579 206 1585 258
rect 1637 206 1643 258
rect 1707 206 1713 258
rect 1765 206 1771 258
rect 23 116 81 122
rect 23 82 35 116
rect 69 104 81 116
rect 641 116 699 122
rect 641 104 653 116
rect 69 82 653 104
rect 687 82 699 116
rect 23 76 699 82
rect 1179 116 1237 122
rect 1179 82 1191 116
rect 1225 82 1237 116
rect 1179 76 1237 82
rect 0 17 1840 48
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 0 -48 1840 -17
<< via1 >>
rect 163 249 215 258
rect 163 215 172 249
rect 172 215 206 249
rect 206 215 215 249
rect 163 206 215 215
rect 507 249 559 258
rect 507 215 516 249
rect 516 215 550 249
rect 550 215 559 249
rect 507 206 559 215
rect 904 249 956 258
rect 904 215 913 249
rect 913 215 947 249
rect 947 215 956 249
rect 904 206 956 215
rect 1378 249 1430 258
rect 1378 215 1387 249
rect 1387 215 1421 249
rect 1421 215 1430 249
rect 1378 206 1430 215
rect 1585 249 1637 258
rect 1585 215 1594 249
rect 1594 215 1628 249
rect 1628 215 1637 249
rect 1585 206 1637 215
rect 1713 249 1765 258
rect 1713 215 1722 249
rect 1722 215 1756 249
rect 1756 215 1765 249
rect 1713 206 1765 215
<< metal2 >>
rect 519 286 1625 314
rect 519 258 547 286
rect 1597 258 1625 286
rect 157 206 163 258
rect 215 206 221 258
rect 501 206 507 258
rect 559 206 565 258
rect 898 206 904 258
rect 956 206 962 258
rect 1372 206 1378 258
rect 1430 206 1436 258
rect 1579 206 1585 258
rect 1637 206 1643 258
rect 1707 206 1713 258
rect 1765 206 1771 258
rect 175 178 203 206
rect 916 178 944 206
rect 1390 178 1418 206
rect 1725 178 1753 206
rect 175 150 1753 178
use sky130_fd_pr__nfet_01v8_EDURMV  MN1_1
timestamp 1
transform 1 0 1404 0 1 116
box -97 -87 97 87
use sky130_fd_pr__nfet_01v8_VZEPMB  MN2_1
timestamp 1
transform 1 0 1595 0 1 116
box -116 -87 87 87
use sky130_fd_pr__nfet_01v8_HU9NFE  MN3_1
timestamp 1
transform 1 0 1141 0 1 116
box -121 -87 92 87
use sky130_fd_pr__nfet_01v8_WW5WPN  MN4_1
timestamp 1
transform 1 0 146 0 1 116
box -119 -87 119 87
use sky130_fd_pr__nfet_01v8_HU9NFE  MN5_1
timestamp 1
transform 1 0 603 0 1 116
box -121 -87 92 87
use sky130_fd_pr__pfet_01v8_hvt_9CU6Z2  MP1_1
timestamp 1
transform 1 0 957 0 1 419
box -78 -132 77 132
use sky130_fd_pr__pfet_01v8_hvt_9CU6Z2  MP1_2
timestamp 1
transform -1 0 1377 0 1 419
box -78 -132 77 132
use sky130_fd_pr__pfet_01v8_hvt_9CU6Z2  MP1_3
timestamp 1
transform 1 0 1766 0 1 419
box -78 -132 77 132
use sky130_fd_pr__pfet_01v8_hvt_9CU6Z2  MP2_1
timestamp 1
transform -1 0 819 0 1 419
box -78 -132 77 132
use sky130_fd_pr__pfet_01v8_hvt_9CU6Z2  MP2_2
timestamp 1
transform 1 0 1595 0 1 419
box -78 -132 77 132
use sky130_fd_pr__pfet_01v8_hvt_FNS55V  MP2_3
timestamp 1
transform 1 0 1654 0 1 419
box -87 -132 87 132
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP3_1
timestamp 1
transform 1 0 1055 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP3_2
timestamp 1
transform 1 0 1141 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP3_3
timestamp 1
transform 1 0 1227 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_SQAFLC  MP3_4
timestamp 1
transform 1 0 1286 0 1 425
box -87 -126 87 126
use sky130_fd_pr__pfet_01v8_hvt_T7BECE  MP4_1
timestamp 1
transform 1 0 146 0 1 425
box -104 -126 104 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP4_2
timestamp 1
transform 1 0 259 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP4_3
timestamp 1
transform 1 0 345 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP4_4
timestamp 1
transform 1 0 431 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP5_1
timestamp 1
transform 1 0 517 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP5_2
timestamp 1
transform 1 0 603 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_3QDEQ8  MP5_3
timestamp 1
transform 1 0 689 0 1 425
box -78 -126 77 126
use sky130_fd_pr__pfet_01v8_hvt_SQAFLC  MP5_4
timestamp 1
transform 1 0 748 0 1 425
box -87 -126 87 126
<< labels >>
flabel locali 213 215 247 249 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 489 215 516 249 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 1041 215 1075 249 0 FreeSans 0 0 0 0 C
port 3 nsew signal input
flabel locali 1225 99 1259 133 0 FreeSans 0 0 0 0 Y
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
string FIXED_BBOX 0 0 1840 544
string generator zonal draw, from cells/zo_majn_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1840 544
string MASKHINTS_NSDM 0 -38 1840 203
string MASKHINTS_PSDM 0 271 1840 582
string MASKHINTS_STDCELL 0 0 1840 544
<< end >>
