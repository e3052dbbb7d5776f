* elTAPVPWRVGND_1: ntap ties the nwell to VPWR, ptap the substrate to VGND. No devices.
* Schematic written as a netlist; it is the LVS truth and is never derived from layout.
.SUBCKT elTAPVPWRVGND_1 VGND VPWR
.ENDS
