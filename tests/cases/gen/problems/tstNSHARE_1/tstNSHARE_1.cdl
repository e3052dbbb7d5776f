* Two nfets that can share their VGND diffusion.
.SUBCKT tstNSHARE_1 A B X Y VGND VNB VPB VPWR
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
