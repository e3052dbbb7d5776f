* elTAPVPWRVGND_1 as `signoff extract signoff/elbrix.toml -D set=central` wrote it (a frozen copy for tests/char).
.subckt elTAPVPWRVGND_1 VGND VPWR
Cw0 VGND VPWR 3.3402e-16
.ends elTAPVPWRVGND_1
