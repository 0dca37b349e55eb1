magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 203
<< poly >>
rect 94 290 124 369
rect 198 290 228 369
rect 302 290 332 369
rect 82 274 344 290
rect 82 240 92 274
rect 126 240 196 274
rect 230 240 300 274
rect 334 240 344 274
rect 82 224 344 240
rect 113 139 313 224
<< polycont >>
rect 92 240 126 274
rect 196 240 230 274
rect 300 240 334 274
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 40 358 74 493
rect 144 365 178 527
rect 248 358 282 493
rect 352 365 386 527
rect 92 274 334 290
rect 126 240 196 274
rect 230 240 300 274
rect 92 224 334 240
rect 63 143 97 156
rect 29 51 97 143
rect 329 17 363 143
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 40 324 74 358
rect 248 324 282 358
rect 63 156 97 190
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 28 358 294 364
rect 28 324 40 358
rect 74 324 248 358
rect 282 324 294 358
rect 28 318 294 324
rect 34 196 80 318
rect 28 190 109 196
rect 28 156 63 190
rect 97 156 109 190
rect 28 150 109 156
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
use sky130_fd_pr__nfet_01v8_TKXA53  MN
timestamp 1
transform 1 0 213 0 1 97
box -162 -68 162 68
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP
timestamp 1
transform 1 0 213 0 1 429
box -221 -122 221 122
<< labels >>
flabel locali 121 240 155 274 0 FreeSans 0 0 0 0 A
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
string FIXED_BBOX 0 0 460 544
string generator zonal draw, from cells/zo_inv_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_STDCELL 0 0 460 544
<< end >>
