* tstSEVEN_1: X = A & B, a NAND2 and an inverter with a two-finger nfet: seven devices, so every one
* must be in a cluster.
.SUBCKT tstSEVEN_1 A B VGND VNB VPB VPWR X
MNA N A S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNB S B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPA N A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPB N B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNX1 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNX2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPX X N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
.ENDS
