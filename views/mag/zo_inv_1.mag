magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 203
<< poly >>
rect 152 290 182 369
rect 256 290 286 369
rect 360 290 390 369
rect 140 274 402 290
rect 140 240 150 274
rect 184 240 254 274
rect 288 240 358 274
rect 392 240 402 274
rect 140 224 402 240
rect 171 139 371 224
<< polycont >>
rect 150 240 184 274
rect 254 240 288 274
rect 358 240 392 274
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 98 358 132 493
rect 202 365 236 527
rect 306 358 340 493
rect 410 365 444 527
rect 150 274 392 290
rect 184 240 254 274
rect 288 240 358 274
rect 150 224 392 240
rect 121 51 155 156
rect 387 17 421 143
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 98 324 132 358
rect 306 324 340 358
rect 121 156 155 190
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 86 358 352 364
rect 86 324 98 358
rect 132 324 306 358
rect 340 324 352 358
rect 86 318 352 324
rect 92 196 138 318
rect 86 190 167 196
rect 86 156 121 190
rect 155 156 167 190
rect 86 150 167 156
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
use sky130_fd_pr__nfet_01v8_TKXA53  MN
timestamp 1
transform 1 0 271 0 1 97
box -162 -68 162 68
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP
timestamp 1
transform 1 0 271 0 1 429
box -221 -122 221 122
<< labels >>
flabel locali 213 240 247 274 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 121 80 155 114 0 FreeSans 0 0 0 0 Y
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
string FIXED_BBOX 0 0 552 544
string generator zonal draw, from cells/zo_inv_1.tcl and its sizing decision
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_STDCELL 0 0 552 544
<< end >>
