* elCONB_1 with the nfet's source on VPWR: it pulls LO up to a threshold below HI, while HI stays right.
.subckt elCONB_1 HI LO VGND VNB VPB VPWR
XMN LO HI VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends elCONB_1
