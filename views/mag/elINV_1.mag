magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 212 314 514
<< pwell >>
rect 0 -17 276 212
<< ndiff >>
rect 44 47 100 131
rect 130 47 186 131
<< nmos >>
rect 100 47 130 131
<< pdiff >>
rect 44 261 100 429
rect 130 261 186 429
<< pmos >>
rect 100 261 130 429
<< ndiffc >>
rect 52 59 86 93
rect 144 59 178 93
<< pdiffc >>
rect 52 315 86 349
rect 52 383 86 417
rect 144 315 178 349
rect 144 383 178 417
<< poly >>
rect 100 21 130 47
rect 100 131 130 261
rect 100 429 130 455
rect 37 153 100 219
<< polycont >>
rect 52 169 86 203
<< locali >>
rect 0 -17 276 17
rect 0 459 276 493
rect 52 17 86 109
rect 128 59 247 93
rect 213 59 247 417
rect 128 315 247 417
rect 52 299 86 459
rect 29 143 179 265
<< viali >>
rect 29 -17 63 17
rect 29 459 63 493
rect 121 -17 155 17
rect 121 459 155 493
rect 213 -17 247 17
rect 213 459 247 493
<< metal1 >>
rect 0 -48 276 48
rect 0 428 276 524
<< labels >>
flabel locali s 121 153 155 187 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 29 459 63 493 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 459 63 493 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 476
string MASKHINTS_NSDM 0 0 276 156
string MASKHINTS_PSDM 0 236 276 476
<< end >>
