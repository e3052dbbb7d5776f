* Two nfets with no net in common between their diffusions: sharing is impossible.
.SUBCKT tstNSEP_1 A B P Q X Y VGND VNB VPB VPWR
MN1 X A P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 Y B Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
