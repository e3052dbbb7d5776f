* tstNEXTW_1: two nfets on gate G with no diffusion net in common, and a pfet on S (its diffusions on
* VPWR). D0, S0, D1 and S1 are ends of one terminal each. No placement at 5 sites routes.
.SUBCKT tstNEXTW_1 G S VGND VNB VPB VPWR
MN0 D0 G S0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN1 D1 G S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MP0 VPWR S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ENDS
