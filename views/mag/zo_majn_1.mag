magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 3192 1852
rect -1298 -999 3230 1842
rect -1260 -1308 3192 -999
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 0 1932 203
<< poly >>
rect 106 290 136 369
rect 210 290 240 369
rect 314 290 344 369
rect 530 290 560 369
rect 634 290 664 369
rect 738 290 768 369
rect 1012 290 1042 369
rect 1278 290 1308 369
rect 1552 290 1582 369
rect 1656 290 1686 369
rect 1760 290 1790 369
rect 94 274 356 290
rect 94 240 104 274
rect 138 240 208 274
rect 242 240 312 274
rect 346 240 356 274
rect 94 224 356 240
rect 518 274 1139 290
rect 518 240 528 274
rect 562 240 632 274
rect 666 240 736 274
rect 770 240 1010 274
rect 1044 240 1139 274
rect 518 224 1139 240
rect 1181 274 1405 290
rect 1181 240 1276 274
rect 1310 240 1405 274
rect 1181 224 1405 240
rect 1540 274 1802 290
rect 1540 240 1550 274
rect 1584 240 1654 274
rect 1688 240 1758 274
rect 1792 240 1802 274
rect 1540 224 1802 240
rect 125 155 325 224
rect 549 155 749 224
rect 927 155 1127 224
rect 1193 155 1393 224
rect 1571 155 1771 224
<< polycont >>
rect 104 240 138 274
rect 208 240 242 274
rect 312 240 346 274
rect 528 240 562 274
rect 632 240 666 274
rect 736 240 770 274
rect 1010 240 1044 274
rect 1276 240 1310 274
rect 1550 240 1584 274
rect 1654 240 1688 274
rect 1758 240 1792 274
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 52 365 86 527
rect 156 462 190 493
rect 156 365 190 428
rect 260 365 294 527
rect 364 462 510 493
rect 398 428 510 462
rect 364 365 510 428
rect 580 365 614 527
rect 788 493 822 527
rect 684 462 718 493
rect 684 365 718 428
rect 788 365 996 493
rect 1058 365 1262 493
rect 1324 365 1532 493
rect 1602 462 1636 493
rect 1602 365 1636 428
rect 1324 358 1358 365
rect 1706 358 1740 493
rect 1810 462 1844 493
rect 1810 365 1844 428
rect 104 274 346 290
rect 138 240 208 274
rect 242 240 312 274
rect 104 224 346 240
rect 528 274 1044 290
rect 562 240 632 274
rect 666 240 736 274
rect 770 240 1010 274
rect 528 224 1044 240
rect 1276 274 1310 290
rect 1276 224 1310 240
rect 1550 274 1792 290
rect 1584 240 1654 274
rect 1688 240 1758 274
rect 1550 224 1792 240
rect 75 17 109 159
rect 341 116 533 159
rect 375 82 533 116
rect 341 51 533 82
rect 765 51 911 159
rect 1443 156 1555 159
rect 1409 51 1555 156
rect 1787 116 1821 159
rect 1787 51 1821 82
rect 765 17 799 51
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1869 527 1903 561
rect 156 428 190 462
rect 364 428 398 462
rect 684 428 718 462
rect 1602 428 1636 462
rect 1324 324 1358 358
rect 1810 428 1844 462
rect 1706 324 1740 358
rect 104 240 138 274
rect 1276 240 1310 274
rect 341 82 375 116
rect 1409 156 1443 190
rect 1787 82 1821 116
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
rect 1869 -17 1903 17
<< metal1 >>
rect 0 561 1932 592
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 0 496 1932 527
rect 144 462 1856 468
rect 144 428 156 462
rect 190 428 364 462
rect 398 428 684 462
rect 718 428 1602 462
rect 1636 428 1810 462
rect 1844 428 1856 462
rect 144 422 1856 428
rect 1312 358 1752 364
rect 1312 324 1324 358
rect 1358 324 1706 358
rect 1740 324 1752 358
rect 1312 318 1752 324
rect 92 274 1322 280
rect 92 240 104 274
rect 138 240 1276 274
rect 1310 240 1322 274
rect 92 234 1322 240
rect 1403 196 1449 318
rect 1397 190 1455 196
rect 1397 156 1409 190
rect 1443 156 1455 190
rect 1397 150 1455 156
rect 329 116 1833 122
rect 329 82 341 116
rect 375 82 1787 116
rect 1821 82 1833 116
rect 329 76 1833 82
rect 0 17 1932 48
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
use sky130_fd_pr__nfet_01v8_PQLN53  MN1
timestamp 1
transform 1 0 1293 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN2
timestamp 1
transform 1 0 1027 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN3
timestamp 1
transform 1 0 1671 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN4
timestamp 1
transform 1 0 225 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN5
timestamp 1
transform 1 0 649 0 1 105
box -162 -76 162 76
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP1
timestamp 1
transform 1 0 1293 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP2
timestamp 1
transform 1 0 1027 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP3
timestamp 1
transform 1 0 1671 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP4
timestamp 1
transform 1 0 225 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP5
timestamp 1
transform 1 0 649 0 1 429
box -221 -122 221 122
<< labels >>
flabel locali 138 240 155 274 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 581 240 615 274 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 1593 240 1627 274 0 FreeSans 0 0 0 0 C
port 3 nsew signal input
flabel locali 1409 88 1443 122 0 FreeSans 0 0 0 0 Y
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
string FIXED_BBOX 0 0 1932 544
string generator zonal draw, from cells/zo_majn_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1932 544
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 271 1932 582
string MASKHINTS_STDCELL 0 0 1932 544
<< end >>
