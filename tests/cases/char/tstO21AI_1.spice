* tstO21AI_1: Y = !((A1 | A2) & B1), written as a netlist for the characteriser's tests (no layout).
* Pull-down: A1 || A2 in series with B1 (B1 next to Y); pull-up: A1 - A2 in series, parallel to B1.
.subckt tstO21AI_1 A1 A2 B1 VGND VNB VPB VPWR Y
XNA1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends tstO21AI_1
