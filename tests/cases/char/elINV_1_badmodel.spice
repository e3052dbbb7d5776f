* elINV_1 with a made-up nfet model name (nokit__nfet_01v8): ngspice must fail on it.
.subckt elINV_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X1 Y A VGND VNB nokit__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VGND 5.448e-17
Cw1 A VNB 1.5676e-16
Cw2 A VPB 6.007e-17
Cw3 A VPWR 5.115e-17
Cw4 A Y 9.833e-17
Cw5 VGND VNB 2.2263e-16
Cw6 VGND VPB 7.22e-18
Cw7 VGND VPWR 3.424e-17
Cw8 VGND Y 8.219e-17
Cw9 VNB VPB 3.1891e-16
Cw10 VNB VPWR 1.9407e-16
Cw11 VNB Y 8.78e-17
Cw12 VPB VPWR 5.074e-17
Cw13 VPB Y 2.33e-17
Cw14 VPWR Y 1.1386e-16
.ends elINV_1
