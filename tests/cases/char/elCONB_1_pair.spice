* elCONB_1 as its schematic draws it, a cross-tied pair with no parasitics, written as a netlist for the
* characteriser's tests (no layout).
.subckt elCONB_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends elCONB_1
