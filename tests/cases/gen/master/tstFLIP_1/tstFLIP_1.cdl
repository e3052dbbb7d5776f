* tstFLIP_1: the gates of a NAND2 (an n pair in series, a p pair with every diffusion on VPWR) in two
* clusters. D and S are internal; D is the end of one terminal.
.SUBCKT tstFLIP_1 A B VGND VNB VPB VPWR
MNA D A S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNB S B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPA VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPB VPWR B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ENDS
