magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2548 1852
rect -1298 -999 2586 1842
rect -1260 -1308 2548 -999
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 0 1288 203
<< poly >>
rect 95 290 125 369
rect 199 290 229 369
rect 303 290 333 369
rect 407 290 437 369
rect 511 290 541 369
rect 615 290 645 369
rect 715 290 745 369
rect 811 290 841 369
rect 911 290 941 369
rect 1015 290 1045 369
rect 1119 290 1149 369
rect 83 274 345 290
rect 83 240 93 274
rect 127 240 197 274
rect 231 240 301 274
rect 335 240 345 274
rect 83 224 345 240
rect 395 274 757 290
rect 395 240 405 274
rect 439 240 509 274
rect 543 240 613 274
rect 647 240 713 274
rect 747 240 757 274
rect 395 224 757 240
rect 799 274 853 290
rect 799 240 809 274
rect 843 240 853 274
rect 799 224 853 240
rect 899 274 1161 290
rect 899 240 909 274
rect 943 240 1013 274
rect 1047 240 1117 274
rect 1151 240 1161 274
rect 899 224 1161 240
rect 95 155 125 224
rect 199 155 229 224
rect 303 155 333 224
rect 407 155 437 224
rect 511 155 541 224
rect 615 155 645 224
rect 715 155 745 224
rect 811 155 841 224
rect 911 155 941 224
rect 1015 155 1045 224
rect 1119 155 1149 224
<< polycont >>
rect 93 240 127 274
rect 197 240 231 274
rect 301 240 335 274
rect 405 240 439 274
rect 509 240 543 274
rect 613 240 647 274
rect 713 240 747 274
rect 809 240 843 274
rect 909 240 943 274
rect 1013 240 1047 274
rect 1117 240 1151 274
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
rect 1259 527 1288 561
rect 41 365 75 527
rect 145 365 179 428
rect 249 365 283 527
rect 353 365 387 428
rect 457 365 491 527
rect 561 365 595 428
rect 665 365 699 527
rect 857 358 891 381
rect 961 365 995 428
rect 1065 358 1099 381
rect 1169 365 1203 428
rect 93 274 335 290
rect 127 240 197 274
rect 231 240 301 274
rect 93 224 335 240
rect 405 274 747 290
rect 439 240 509 274
rect 543 240 613 274
rect 647 240 713 274
rect 405 224 747 240
rect 809 274 843 290
rect 809 224 843 240
rect 909 274 1151 290
rect 943 240 1013 274
rect 1047 240 1117 274
rect 909 224 1151 240
rect 41 17 75 67
rect 145 51 179 82
rect 249 17 283 67
rect 353 51 387 82
rect 457 17 491 67
rect 561 51 595 82
rect 665 17 699 67
rect 857 51 891 156
rect 961 51 995 82
rect 1065 51 1099 156
rect 1169 51 1203 82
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
rect 1259 -17 1288 17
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
rect 145 428 179 462
rect 353 428 387 462
rect 561 428 595 462
rect 961 428 995 462
rect 1169 428 1203 462
rect 857 324 891 358
rect 1065 324 1099 358
rect 93 240 127 274
rect 809 240 843 274
rect 857 156 891 190
rect 145 82 179 116
rect 353 82 387 116
rect 561 82 595 116
rect 1065 156 1099 190
rect 961 82 995 116
rect 1169 82 1203 116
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
<< metal1 >>
rect 0 561 1288 592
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
rect 1259 527 1288 561
rect 0 496 1288 527
rect 133 462 1215 468
rect 133 428 145 462
rect 179 428 353 462
rect 387 428 561 462
rect 595 428 961 462
rect 995 428 1169 462
rect 1203 428 1215 462
rect 133 422 1215 428
rect 845 358 1111 364
rect 845 324 857 358
rect 891 324 1065 358
rect 1099 324 1111 358
rect 845 318 1111 324
rect 81 274 855 280
rect 81 240 93 274
rect 127 240 809 274
rect 843 240 855 274
rect 81 234 855 240
rect 1059 196 1105 318
rect 845 190 1111 196
rect 845 156 857 190
rect 891 156 1065 190
rect 1099 156 1111 190
rect 845 150 1111 156
rect 133 116 1215 122
rect 133 82 145 116
rect 179 82 353 116
rect 387 82 561 116
rect 595 82 961 116
rect 995 82 1169 116
rect 1203 82 1215 116
rect 133 76 1215 82
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
use sky130_fd_pr__nfet_01v8_LNCQG2  MN1
timestamp 1
transform 1 0 826 0 1 105
box -77 -76 77 76
use sky130_fd_pr__nfet_01v8_LNCQG2  MN2
timestamp 1
transform 1 0 730 0 1 105
box -77 -76 77 76
use sky130_fd_pr__nfet_01v8_VNCQAU  MN3
timestamp 1
transform 1 0 1030 0 1 105
box -185 -76 185 76
use sky130_fd_pr__nfet_01v8_VNCQAU  MN4
timestamp 1
transform 1 0 214 0 1 105
box -185 -76 185 76
use sky130_fd_pr__nfet_01v8_VNCQAU  MN5
timestamp 1
transform 1 0 526 0 1 105
box -185 -76 185 76
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP1
timestamp 1
transform 1 0 826 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP2
timestamp 1
transform 1 0 730 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP3
timestamp 1
transform 1 0 1030 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP4
timestamp 1
transform 1 0 214 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP5
timestamp 1
transform 1 0 526 0 1 429
box -221 -122 221 122
<< labels >>
flabel locali 127 240 155 274 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 489 240 523 274 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 949 240 983 274 0 FreeSans 0 0 0 0 C
port 3 nsew signal input
flabel locali 857 51 891 76 0 FreeSans 0 0 0 0 Y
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
string FIXED_BBOX 0 0 1288 544
string generator zonal draw, from cells/zo_majn_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_STDCELL 0 0 1288 544
<< end >>
