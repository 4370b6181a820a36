* Spiral coil pi models (the kit has no inductor model)

* Tank half-coil, 1.4 nH. Q = 11.0 at 3.5 GHz with b driven and a at AC ground
* (series Q alone 12.8). Two instances make the centre-tapped tank.
.subckt coil_tank a b sub
L1 a mid 1.4n
R1 mid b 2.4
* oxide and substrate
C1 a sa 50f
R2 sa sub 300
C2 b sb 50f
R3 sb sub 300
.ends coil_tank

* Tail filter coil, 4.3 nH. Q = wL/R = 11.1 at 7 GHz. Its oxide capacitance at a,
* with the source capacitance of the pair, puts the tail impedance peak at 6.8 GHz.
.subckt coil_tail a b sub
L1 a mid 4.3n
R1 mid b 17
* oxide and substrate
C1 a sa 50f
R2 sa sub 400
C2 b sb 50f
R3 sb sub 400
.ends coil_tail
