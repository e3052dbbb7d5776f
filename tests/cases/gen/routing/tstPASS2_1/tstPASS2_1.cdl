* tstPASS2_1: a two-finger pass transistor and its pfet half, as in elMUX2B_1.
.SUBCKT tstPASS2_1 A0 G0 M S VGND VNB VPB VPWR
MN0A M G0 A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN0B M G0 A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQ0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
