magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 212 130 514
<< psubdiff >>
rect 29 47 63 71
rect 29 105 63 135
<< psubdiffcont >>
rect 29 71 63 105
<< nsubdiff >>
rect 29 257 63 281
rect 29 315 63 349
rect 29 383 63 429
<< nsubdiffcont >>
rect 29 281 63 315
rect 29 349 63 383
<< locali >>
rect 0 -17 92 17
rect 0 459 92 493
rect 29 17 63 121
rect 29 265 63 459
<< viali >>
rect 29 -17 63 17
rect 29 459 63 493
<< metal1 >>
rect 0 -48 92 48
rect 0 428 92 524
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 459 63 493 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 476
string MASKHINTS_PSDM 0 0 92 160
string MASKHINTS_NSDM 0 232 92 476
<< end >>
