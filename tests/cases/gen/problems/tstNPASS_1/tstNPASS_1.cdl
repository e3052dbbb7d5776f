* One nfet with its gate on A and its source on B: two inputs of unequal reach.
.SUBCKT tstNPASS_1 A B X VGND VNB VPB VPWR
MN X A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
