* tstLATER_1: an nfet and a pfet in parallel from B to Y, both on gate A. Its best access is found on
* a placement that the master proposes after the first one that routes.
.SUBCKT tstLATER_1 A B VGND VNB VPB VPWR Y
MN Y A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MP Y A B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ENDS
