* tstORDER_1: Y = !(A & B), the NAND2 whose cluster order is crossed in tstORDER_1.toml.
.SUBCKT tstORDER_1 A B VGND VNB VPB VPWR Y
MNA Y A S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNB S B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ENDS
