* tstMUX1F_1: elMUX2B_1 with one-finger pass transistors (14 devices), the issue's one-finger mux
* case for the placement master. Written from cells/elMUX2B_1/elMUX2B_1.cdl with MN0B and MN1B left
* out; that file's comment gives each device's reason. Not a library cell (the study shows it short of the
* boost row at ss, DR30).
.SUBCKT tstMUX1F_1 A0 A1 S VGND VNB VPB VPWR X
MNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
MI0 G0 VPWR SB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MI1 G1 VPWR S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MT0 G0 R SB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MT1 G1 R S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN0 M G0 A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN1 M G1 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MQ0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MQ1 M SB A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNR R M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPR R M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15 ad=0.2506 as=0.2506 pd=2.35 ps=2.35
MNO X R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPO X R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
.ENDS
