* elMUX2B_1: X = S ? A1 : A0, through capacitively boosted NMOS pass transistors. Schematic written as
* a netlist; it is the LVS truth and is never derived from layout.
*
* Each pass gate (G0, G1) is driven from its select polarity (SB, S) through an Isolator (nfet, gate at
* VPWR) with a Trimmer (pfet, gate R) beside it. A rising data edge couples into the floating pass gate
* and lifts it above VDD; the Trimmer turns on only once R has fallen, so it ends the boost and brings the
* gate back to VDD. The restorer (MNR, MPR) inverts the mux node M and the output inverter drives X.
*
* MQ0 and MQ1 are pfet halves beside the pass transistors, gated by the opposite select polarity. Without
* them a select edge with the new data already high leaves the pass gate at VDD-VP with nothing to boost
* it, and 3 ns later M has crept only to 0.51 V (tt) or 0.32 V (ss), below the restorer's threshold.
* The thesis's select is static and never meets this case. reports/mux2b-study.md gives the runs.
*
* Sizes: every device of the switch at 0.42/0.15, the least width the combined models bin (the thesis's
* 130 nm column has 160 nm). Each pass transistor takes two such fingers (MN0A and MN0B, MN1A and MN1B):
* with one finger the least boost at ss is 0.15 V with the study's wiring estimate, under the 0.2 V that
* the specification asks, and with two it is 0.26 V. The restorer keeps Wn at the least width and takes
* Wp = 0.895 um, the widest single finger of the template's p row, for p/n = 2.13 against the thesis's
* 2.5. The S inverter and the output inverter, which the thesis's switch does not have, take elINV_1's
* sizes.
* ad, as, pd, ps: each terminal as a contacted end of the template's rows, 0.28 um of diffusion past the
* gate, so that the schematic carries its junction capacitance.
.SUBCKT elMUX2B_1 A0 A1 S VGND VNB VPB VPWR X
MNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
MI0 G0 VPWR SB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MI1 G1 VPWR S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MT0 G0 R SB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MT1 G1 R S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN0A M G0 A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN0B M G0 A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN1A M G1 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MN1B M G1 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MQ0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MQ1 M SB A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MNR R M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPR R M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15 ad=0.2506 as=0.2506 pd=2.35 ps=2.35
MNO X R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
MPO X R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
.ENDS
