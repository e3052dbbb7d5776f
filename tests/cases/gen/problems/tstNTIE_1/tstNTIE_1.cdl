* One nfet with both diffusions on VGND; its gate A is the only input.
.SUBCKT tstNTIE_1 A VGND VNB VPB VPWR
MN VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
