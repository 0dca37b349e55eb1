magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 203
<< ndiff >>
rect 28 55 334 139
<< pdiff >>
rect 27 369 335 489
<< poly >>
rect 80 265 110 343
rect 166 265 196 343
rect 252 265 282 343
rect 80 249 282 265
rect 80 215 121 249
rect 155 215 282 249
rect 80 199 282 215
rect 81 165 281 199
<< polycont >>
rect 121 215 155 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 35 358 69 493
rect 121 365 155 527
rect 207 358 241 493
rect 293 365 327 527
rect 105 215 121 249
rect 155 215 171 249
rect 29 116 70 143
rect 29 82 36 116
rect 29 51 70 82
rect 292 17 326 143
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 35 324 69 358
rect 207 324 241 358
rect 36 82 70 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 23 358 253 364
rect 23 324 35 358
rect 69 324 207 358
rect 241 324 253 358
rect 23 318 253 324
rect 29 122 75 318
rect 24 116 82 122
rect 24 104 36 116
rect 23 82 36 104
rect 70 82 82 116
rect 23 76 82 82
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
use sky130_fd_pr__nfet_01v8_45VFEV  MN_1
timestamp 1
transform 1 0 181 0 1 97
box -153 -68 153 68
use sky130_fd_pr__pfet_01v8_hvt_T4LCSW  MP_1
timestamp 1
transform 1 0 95 0 1 429
box -104 -122 104 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP_2
timestamp 1
transform 1 0 208 0 1 429
box -78 -122 77 122
use sky130_fd_pr__pfet_01v8_hvt_DSCFY2  MP_3
timestamp 1
transform 1 0 294 0 1 429
box -78 -122 77 122
<< labels >>
flabel locali 121 215 155 249 0 FreeSans 0 0 0 0 A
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
string FIXED_BBOX 0 0 368 544
string generator zonal draw, from cells/zo_inv_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_STDCELL 0 0 368 544
<< end >>
