* elINV_1: Y = !A. Schematic written as a netlist; it is the LVS truth and is never derived from layout.
* Sizes: nfet W 0.42 um (the least width the combined models bin), pfet W 0.84 um (p/n = 2 for
* near-equal rise and fall); Wn + Wp = 1.26 um, inside the template's diffusion budget of 1.315 um.
.SUBCKT elINV_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS
