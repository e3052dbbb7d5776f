* tstNPAIR_1: two nfets in diffusions of their own that share their drain net Y.
.SUBCKT tstNPAIR_1 A B VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
