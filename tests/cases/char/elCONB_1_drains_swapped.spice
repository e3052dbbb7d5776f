* elCONB_1 with the two drains exchanged: each device is diode-connected, so HI sits low and LO high.
.subckt elCONB_1 HI LO VGND VNB VPB VPWR
XMN HI HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP LO LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends elCONB_1
