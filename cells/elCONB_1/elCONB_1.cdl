* elCONB_1: HI = 1, LO = 0. Schematic written as a netlist; it is the LVS truth and is never derived from layout.
* Cross-tied so that no gate sits on a rail: the pfet, gated by LO, holds HI at VPWR and the nfet, gated
* by HI, holds LO at VGND. Both at the least width the combined models bin (0.42 um). Each device is on
* with no drain-source voltage, so neither leaks through its channel and the plain pfet serves.
.SUBCKT elCONB_1 HI LO VGND VNB VPB VPWR
MN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
