* A garbled schematic: line 4 is no device the reader knows.
.SUBCKT elINV_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
RX1 Y A 1k
.ENDS
