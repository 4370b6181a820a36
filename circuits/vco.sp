* NMOS-only LC oscillator with tail filter, varactors and a 3-bit bank

.subckt vco ctrl bank0 bank1 bank2 ibias outp outn vdd vss

* tail mirror, 200 uA in, 15x out
XM3 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ mirror reference, long L
XM4 tsrc ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=30 $ 3 mA tail, less raises the DC Kvco past 800 MHz/V at fast
XCT tsrc vss cap_cmim w=20u l=20u $ shorts tail noise

* tail filter, high impedance at 2 f0
XLT tail tsrc vss coil_tail

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 1.5 mA each, starts at slow
XM2 outn outp tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 1.5 mA each, starts at slow

* centre-tapped tank
XLP vdd outp vss coil_tank
XLN vdd outn vss coil_tank
XCF outp outn cap_cmim w=16.3u l=16.3u $ sets code 0 near 3.73 GHz at vmid

* The tank sits at vdd, so the varactors hang on it through coupling caps and
* their source, drain and well are biased lower (vbv) to centre the tuning on vmid.
XV1 vsp ctrl vsp vsp sg13_lv_pmos w=48u l=1u ng=24 $ DC Kvco 430 to 670 MHz/V at vmid over the codes
XV2 vsn ctrl vsn vsn sg13_lv_pmos w=48u l=1u ng=24 $ DC Kvco 430 to 670 MHz/V at vmid over the codes
XCVP outp vsp cap_cmim w=32.6u l=32.6u $ 2.7x varactor maximum
XCVN outn vsn cap_cmim w=32.6u l=32.6u $ 2.7x varactor maximum
XRVP vsp vbv vss rppd w=0.5u l=5.4u $ 3 kohm, about 11 ns from start-up and 25 ns after a ctrl step through vbv
XRVN vsn vbv vss rppd w=0.5u l=5.4u $ 3 kohm, about 11 ns from start-up and 25 ns after a ctrl step through vbv

* varactor bias divider
XRB1 vdd vbv vss rppd w=0.5u l=6u $ vbv near 0.82 vdd
XRB2 vbv vss vss rppd w=0.5u l=30u $ vbv near 0.82 vdd
XCB vbv vss cap_cmim w=12u l=12u $ common-mode bypass

* bank drivers, the switch nodes sit at vdd when off
XI0P bankb0 bank0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI0N bankb0 bank0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P bankb1 bank1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N bankb1 bank1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P bankb2 bank2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N bankb2 bank2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* bank bit 0, one unit
XC0P outp sp0 cap_cmim w=6.2u l=6.2u $ 58 fF unit
XC0N outn sn0 cap_cmim w=6.2u l=6.2u
XS0 sp0 bank0 sn0 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ width scales with the bit
XR0P sp0 bankb0 vss rppd w=0.5u l=20u $ 10 kohm
XR0N sn0 bankb0 vss rppd w=0.5u l=20u

* bank bit 1, two units
XC1P1 outp sp1 cap_cmim w=6.2u l=6.2u
XC1P2 outp sp1 cap_cmim w=6.2u l=6.2u
XC1N1 outn sn1 cap_cmim w=6.2u l=6.2u
XC1N2 outn sn1 cap_cmim w=6.2u l=6.2u
XS1 sp1 bank1 sn1 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ width scales with the bit
XR1P sp1 bankb1 vss rppd w=0.5u l=20u
XR1N sn1 bankb1 vss rppd w=0.5u l=20u

* bank bit 2, four units
XC2P1 outp sp2 cap_cmim w=6.2u l=6.2u
XC2P2 outp sp2 cap_cmim w=6.2u l=6.2u
XC2P3 outp sp2 cap_cmim w=6.2u l=6.2u
XC2P4 outp sp2 cap_cmim w=6.2u l=6.2u
XC2N1 outn sn2 cap_cmim w=6.2u l=6.2u
XC2N2 outn sn2 cap_cmim w=6.2u l=6.2u
XC2N3 outn sn2 cap_cmim w=6.2u l=6.2u
XC2N4 outn sn2 cap_cmim w=6.2u l=6.2u
XS2 sp2 bank2 sn2 vss sg13_lv_nmos w=32u l=0.13u ng=16 $ width scales with the bit
XR2P sp2 bankb2 vss rppd w=0.5u l=20u
XR2N sn2 bankb2 vss rppd w=0.5u l=20u

* wire loads
XCW1 outp vss cparasitic c=10f
XCW2 outn vss cparasitic c=10f
XCW3 tail vss cparasitic c=5f

.ends vco
