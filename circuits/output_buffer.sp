* CML output buffer from the tank to the serializer clock

.subckt output_buffer inp inn ibias outp outn vdd vss

* tail mirror, 100 uA in, 28x out
XM3 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ mirror reference, long L
XM4 tail ibias vss vss sg13_lv_nmos w=56u l=0.5u ng=28 $ 2.8 mA tail

* switching pair, full steering at tank swing
XM1 outn inp tail vss sg13_lv_nmos w=10u l=0.13u ng=5 $ steers fully on the tank swing
XM2 outp inn tail vss sg13_lv_nmos w=10u l=0.13u ng=5 $ steers fully on the tank swing

* loads, about 150 ohm
XR1 vdd outn vss rppd w=4u l=2u $ 147 ohm, 410 mV swing
XR2 vdd outp vss rppd w=4u l=2u $ 147 ohm, 410 mV swing

* wire loads
XCW1 outp vss cparasitic c=10f
XCW2 outn vss cparasitic c=10f
XCW3 tail vss cparasitic c=5f

.ends output_buffer
