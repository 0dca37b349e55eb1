magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 0 920 203
<< poly >>
rect 155 290 185 369
rect 251 290 281 369
rect 347 290 377 369
rect 443 290 473 369
rect 543 290 573 369
rect 647 290 677 369
rect 751 290 781 369
rect 143 274 197 290
rect 143 240 153 274
rect 187 240 197 274
rect 143 224 197 240
rect 239 274 389 290
rect 239 240 249 274
rect 283 240 345 274
rect 379 240 389 274
rect 239 224 389 240
rect 431 274 485 290
rect 431 240 441 274
rect 475 240 485 274
rect 431 224 485 240
rect 531 274 793 290
rect 531 240 541 274
rect 575 240 645 274
rect 679 240 749 274
rect 783 240 793 274
rect 531 224 793 240
rect 155 155 185 224
rect 251 155 281 224
rect 347 155 377 224
rect 443 155 473 224
rect 543 155 573 224
rect 647 155 677 224
rect 751 155 781 224
<< polycont >>
rect 153 240 187 274
rect 249 240 283 274
rect 345 240 379 274
rect 441 240 475 274
rect 541 240 575 274
rect 645 240 679 274
rect 749 240 783 274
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
rect 891 527 920 561
rect 105 365 139 527
rect 201 365 235 428
rect 297 365 331 527
rect 489 358 523 381
rect 593 365 627 428
rect 697 358 731 381
rect 801 365 835 428
rect 121 274 187 290
rect 121 240 153 274
rect 121 224 187 240
rect 249 274 379 290
rect 283 240 345 274
rect 249 224 379 240
rect 441 274 475 290
rect 441 224 475 240
rect 541 274 783 290
rect 575 240 645 274
rect 679 240 749 274
rect 541 224 783 240
rect 105 17 139 67
rect 201 51 235 82
rect 297 17 331 67
rect 489 51 523 156
rect 593 51 627 82
rect 697 51 731 156
rect 801 51 835 82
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
rect 891 -17 920 17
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
rect 201 428 235 462
rect 593 428 627 462
rect 801 428 835 462
rect 489 324 523 358
rect 697 324 731 358
rect 153 240 187 274
rect 441 240 475 274
rect 489 156 523 190
rect 201 82 235 116
rect 697 156 731 190
rect 593 82 627 116
rect 801 82 835 116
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 189 462 847 468
rect 189 428 201 462
rect 235 428 593 462
rect 627 428 801 462
rect 835 428 847 462
rect 189 422 847 428
rect 477 358 743 364
rect 477 324 489 358
rect 523 324 697 358
rect 731 324 743 358
rect 477 318 743 324
rect 141 274 487 280
rect 141 240 153 274
rect 187 240 441 274
rect 475 240 487 274
rect 141 234 487 240
rect 691 196 737 318
rect 477 190 743 196
rect 477 156 489 190
rect 523 156 697 190
rect 731 156 743 190
rect 477 150 743 156
rect 189 116 847 122
rect 189 82 201 116
rect 235 82 593 116
rect 627 82 801 116
rect 835 82 847 116
rect 189 76 847 82
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
use sky130_fd_pr__nfet_01v8_LNCQG2  MN1
timestamp 1
transform 1 0 458 0 1 105
box -77 -76 77 76
use sky130_fd_pr__nfet_01v8_LNCQG2  MN2
timestamp 1
transform 1 0 362 0 1 105
box -77 -76 77 76
use sky130_fd_pr__nfet_01v8_VNCQAU  MN3
timestamp 1
transform 1 0 662 0 1 105
box -185 -76 185 76
use sky130_fd_pr__nfet_01v8_LNCQG2  MN4
timestamp 1
transform 1 0 170 0 1 105
box -77 -76 77 76
use sky130_fd_pr__nfet_01v8_LNCQG2  MN5
timestamp 1
transform 1 0 266 0 1 105
box -77 -76 77 76
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP1
timestamp 1
transform 1 0 458 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP2
timestamp 1
transform 1 0 362 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_M73H2M  MP3
timestamp 1
transform 1 0 662 0 1 429
box -221 -122 221 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP4
timestamp 1
transform 1 0 170 0 1 429
box -113 -122 113 122
use sky130_fd_pr__pfet_01v8_hvt_MBSY2M  MP5
timestamp 1
transform 1 0 266 0 1 429
box -113 -122 113 122
<< labels >>
flabel locali 121 240 153 274 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 305 240 339 274 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 581 240 615 274 0 FreeSans 0 0 0 0 C
port 3 nsew signal input
flabel locali 489 51 523 76 0 FreeSans 0 0 0 0 Y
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
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_STDCELL 0 0 920 544
<< end >>
