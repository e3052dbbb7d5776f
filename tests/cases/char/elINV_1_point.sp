* elINV_1 at one grid point, a plain .meas deck written apart from the characteriser, to cross-check it (tests/char).
* Corner tt_025C_1v80 (models section tt, 1.8 V, 25 C). Input slew 0.1 ns (20-80 %): a straight
* 0-100 % ramp of 0.1 / 0.6 = 0.166667 ns. Load 10 fF. @MODELS@ is the kit's combined model
* library, filled in by the test. A rises at 1 ns (Y falls), falls at 11 ns (Y rises).
.lib @MODELS@ tt
.include elINV_1.spice
.temp 25
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 PWL(0 0 1n 0 1.166667n 1.8 11n 1.8 11.166667n 0)
X1 A VGND VNB VPB VPWR Y elINV_1
CL Y 0 10f
.tran 1p 21n

* delays 50 % to 50 %, transitions 20 % to 80 %
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

* charge through the input source over each ramp (capacitance = charge / 1.8 V)
.meas tran q_a_rise integ i(va) from=1n to=1.166667n
.meas tran q_a_fall integ i(va) from=11n to=11.166667n

* charge through the supplies over each edge's 10 ns window (negative: delivered)
.meas tran q_vpwr_yfall integ i(vpwr) from=1n to=11n
.meas tran q_vpb_yfall integ i(vpb) from=1n to=11n
.meas tran q_vpwr_yrise integ i(vpwr) from=11n to=21n
.meas tran q_vpb_yrise integ i(vpb) from=11n to=21n

* supply currents in the two states: before the first edge (A low, the DC point) and at the
* end of the 10 ns A-high hold
.meas tran i_vpwr_alow find i(vpwr) at=0.5n
.meas tran i_vpb_alow find i(vpb) at=0.5n
.meas tran i_vpwr_ahigh find i(vpwr) at=10.9n
.meas tran i_vpb_ahigh find i(vpb) at=10.9n
.end
