magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1904 1852
rect -1298 -999 1942 1842
rect -1260 -1308 1904 -999
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 0 644 203
<< ndiff >>
rect 27 55 533 139
<< pdiff >>
rect 212 323 348 489
<< poly >>
rect 265 265 295 297
rect 80 249 480 265
rect 80 215 263 249
rect 297 215 480 249
rect 80 165 480 215
<< polycont >>
rect 263 215 297 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 220 358 254 493
rect 220 319 254 324
rect 306 319 340 527
rect 247 215 263 249
rect 297 215 339 249
rect 29 116 69 143
rect 29 82 35 116
rect 29 51 69 82
rect 491 17 525 143
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 220 324 254 358
rect 35 82 69 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 23 358 266 364
rect 23 324 220 358
rect 254 324 266 358
rect 23 318 266 324
rect 29 122 75 318
rect 23 116 81 122
rect 23 82 35 116
rect 69 82 81 116
rect 23 76 81 82
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
use sky130_fd_pr__nfet_01v8_55HZYR  MN_1
timestamp 1
transform 1 0 280 0 1 97
box -253 -68 253 68
use sky130_fd_pr__pfet_01v8_hvt_V7THWA  MP_1
timestamp 1
transform 1 0 280 0 1 406
box -104 -145 104 145
<< labels >>
flabel locali 305 215 339 249 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 29 80 63 114 0 FreeSans 0 0 0 0 Y
port 2 nsew signal output
flabel metal1 29 -17 63 17 0 FreeSans 0 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 0 63 17 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 0 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 544
string generator zonal draw, from cells/zo_inv_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_STDCELL 0 0 644 544
<< end >>
