* tstNFING_1: one nfet in two fingers that share their drain contact.
.SUBCKT tstNFING_1 A VGND VNB VPB VPWR Y
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNB Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
