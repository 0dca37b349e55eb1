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
rect 94 290 124 369
rect 198 290 228 369
rect 302 290 332 369
rect 518 290 548 369
rect 622 290 652 369
rect 726 290 756 369
rect 1000 290 1030 369
rect 1266 290 1296 369
rect 1540 290 1570 369
rect 1644 290 1674 369
rect 1748 290 1778 369
rect 82 274 344 290
rect 82 240 92 274
rect 126 240 196 274
rect 230 240 300 274
rect 334 240 344 274
rect 82 224 344 240
rect 506 274 1127 290
rect 506 240 516 274
rect 550 240 620 274
rect 654 240 724 274
rect 758 240 998 274
rect 1032 240 1127 274
rect 506 224 1127 240
rect 1169 274 1393 290
rect 1169 240 1264 274
rect 1298 240 1393 274
rect 1169 224 1393 240
rect 1528 274 1790 290
rect 1528 240 1538 274
rect 1572 240 1642 274
rect 1676 240 1746 274
rect 1780 240 1790 274
rect 1528 224 1790 240
rect 113 155 313 224
rect 537 155 737 224
rect 915 155 1115 224
rect 1181 155 1381 224
rect 1559 155 1759 224
<< polycont >>
rect 92 240 126 274
rect 196 240 230 274
rect 300 240 334 274
rect 516 240 550 274
rect 620 240 654 274
rect 724 240 758 274
rect 998 240 1032 274
rect 1264 240 1298 274
rect 1538 240 1572 274
rect 1642 240 1676 274
rect 1746 240 1780 274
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
rect 40 365 74 527
rect 144 462 178 493
rect 144 365 178 428
rect 248 365 282 527
rect 352 462 498 493
rect 386 428 498 462
rect 352 365 498 428
rect 568 365 602 527
rect 776 493 810 527
rect 672 462 706 493
rect 672 365 706 428
rect 776 365 984 493
rect 1046 365 1250 493
rect 1312 365 1520 493
rect 1590 462 1624 493
rect 1590 365 1624 428
rect 1312 358 1346 365
rect 1694 358 1728 493
rect 1798 462 1832 493
rect 1798 365 1832 428
rect 92 274 334 290
rect 126 240 196 274
rect 230 240 300 274
rect 92 224 334 240
rect 516 274 1032 290
rect 550 240 620 274
rect 654 240 724 274
rect 758 240 998 274
rect 516 224 1032 240
rect 1264 274 1298 290
rect 1264 224 1298 240
rect 1538 274 1780 290
rect 1572 240 1642 274
rect 1676 240 1746 274
rect 1538 224 1780 240
rect 63 17 97 159
rect 329 116 521 159
rect 363 82 521 116
rect 329 51 521 82
rect 753 51 899 159
rect 1431 156 1543 159
rect 1397 51 1543 156
rect 1775 116 1809 159
rect 1775 51 1809 82
rect 753 17 787 51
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
rect 144 428 178 462
rect 352 428 386 462
rect 672 428 706 462
rect 1590 428 1624 462
rect 1312 324 1346 358
rect 1798 428 1832 462
rect 1694 324 1728 358
rect 92 240 126 274
rect 1264 240 1298 274
rect 329 82 363 116
rect 1397 156 1431 190
rect 1775 82 1809 116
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
rect 132 462 1844 468
rect 132 428 144 462
rect 178 428 352 462
rect 386 428 672 462
rect 706 428 1590 462
rect 1624 428 1798 462
rect 1832 428 1844 462
rect 132 422 1844 428
rect 1300 358 1740 364
rect 1300 324 1312 358
rect 1346 324 1694 358
rect 1728 324 1740 358
rect 1300 318 1740 324
rect 77 231 83 283
rect 135 231 141 283
rect 1249 231 1255 283
rect 1307 231 1313 283
rect 1391 196 1437 318
rect 1385 190 1443 196
rect 1385 156 1397 190
rect 1431 156 1443 190
rect 1385 150 1443 156
rect 317 116 1821 122
rect 317 82 329 116
rect 363 82 1775 116
rect 1809 82 1821 116
rect 317 76 1821 82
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
<< via1 >>
rect 83 274 135 283
rect 83 240 92 274
rect 92 240 126 274
rect 126 240 135 274
rect 83 231 135 240
rect 1255 274 1307 283
rect 1255 240 1264 274
rect 1264 240 1298 274
rect 1298 240 1307 274
rect 1255 231 1307 240
<< metal2 >>
rect 77 231 83 283
rect 135 231 1255 283
rect 1307 231 1313 283
use sky130_fd_pr__nfet_01v8_PQLN53  MN1
timestamp 1
transform 1 0 1281 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN2
timestamp 1
transform 1 0 1015 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN3
timestamp 1
transform 1 0 1659 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN4
timestamp 1
transform 1 0 213 0 1 105
box -162 -76 162 76
use sky130_fd_pr__nfet_01v8_PQLN53  MN5
timestamp 1
transform 1 0 637 0 1 105
box -162 -76 162 76
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP1
timestamp 1
transform 1 0 1281 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP2
timestamp 1
transform 1 0 1015 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP3
timestamp 1
transform 1 0 1659 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP4
timestamp 1
transform 1 0 213 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP5
timestamp 1
transform 1 0 637 0 1 429
box -221 -122 221 122
<< labels >>
flabel locali 126 240 155 274 0 FreeSans 0 0 0 0 A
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
