* NMOS-only LC oscillator with tail filter, varactors and a 3-bit bank

.subckt vco ctrl bank0 bank1 bank2 ibias outp outn vdd vss

* tail mirror, 200 uA in, 15x out
XM3 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ mirror reference, long L
XM4 tsrc ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=30 $ 3 mA tail, the tank is current-limited
XCT tsrc vss cap_cmim w=20u l=20u $ shorts tail noise

* tail filter, high impedance at 2 f0
XLT tail tsrc vss coil_tail

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 1.5 mA each, starts at slow
XM2 outn outp tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 1.5 mA each, starts at slow

* centre-tapped tank
XLP vdd outp vss coil_tank
XLN vdd outn vss coil_tank
XCF outp outn cap_cmim w=16.1u l=16.1u $ sets code 3 near 3.48 GHz at vmid, typical

* The tank sits at vdd, so the varactors hang on it through coupling caps with their
* source, drain and well biased lower. Each side is split into four sections whose
* wells sit on staggered taps of one divider, so their C-V steps fall at different
* ctrl and the sum tunes evenly over the window. The steps move with process, supply and
* temperature, so the taps spread them wider than the window.
XVP0 vsp0 ctrl vsp0 vsp0 sg13_lv_pmos w=18u l=1u ng=9 $ top tap, larger, it carries the top of the window at slow
XVN0 vsn0 ctrl vsn0 vsn0 sg13_lv_pmos w=18u l=1u ng=9 $ top tap, larger, it carries the top of the window at slow
XCVP0 outp vsp0 cap_cmim w=19.96u l=19.96u $ 2.7x varactor maximum
XCVN0 outn vsn0 cap_cmim w=19.96u l=19.96u $ 2.7x varactor maximum
XRVP0 vsp0 vbv0 vss rppd w=0.5u l=28.8u $ about 15 kohm, with the tap it sets the 8 to 10 ns bias pole
XRVN0 vsn0 vbv0 vss rppd w=0.5u l=28.8u $ about 15 kohm, with the tap it sets the 8 to 10 ns bias pole

XVP1 vsp1 ctrl vsp1 vsp1 sg13_lv_pmos w=14u l=1u ng=7
XVN1 vsn1 ctrl vsn1 vsn1 sg13_lv_pmos w=14u l=1u ng=7
XCVP1 outp vsp1 cap_cmim w=17.61u l=17.61u $ 2.7x varactor maximum
XCVN1 outn vsn1 cap_cmim w=17.61u l=17.61u $ 2.7x varactor maximum
XRVP1 vsp1 vbv1 vss rppd w=0.5u l=37u $ about 20 kohm, with the tap it sets the 8 to 10 ns bias pole
XRVN1 vsn1 vbv1 vss rppd w=0.5u l=37u $ about 20 kohm, with the tap it sets the 8 to 10 ns bias pole

XVP2 vsp2 ctrl vsp2 vsp2 sg13_lv_pmos w=14u l=1u ng=7
XVN2 vsn2 ctrl vsn2 vsn2 sg13_lv_pmos w=14u l=1u ng=7
XCVP2 outp vsp2 cap_cmim w=17.61u l=17.61u
XCVN2 outn vsn2 cap_cmim w=17.61u l=17.61u
XRVP2 vsp2 vbv2 vss rppd w=0.5u l=37u
XRVN2 vsn2 vbv2 vss rppd w=0.5u l=37u

XVP3 vsp3 ctrl vsp3 vsp3 sg13_lv_pmos w=14u l=1u ng=7
XVN3 vsn3 ctrl vsn3 vsn3 sg13_lv_pmos w=14u l=1u ng=7
XCVP3 outp vsp3 cap_cmim w=17.61u l=17.61u
XCVN3 outn vsn3 cap_cmim w=17.61u l=17.61u
XRVP3 vsp3 vbv3 vss rppd w=0.5u l=37u
XRVN3 vsn3 vbv3 vss rppd w=0.5u l=37u

* Varactor bias taps at 0.96, 0.80, 0.64 and 0.48 vdd. The divider runs at about 220 uA
* because the taps take the varactors' rectified current at start-up. At 60 uA the frequency
* still drifted past the model bench's read limit at slow.
XRB0 vdd vbv0 vss rppd w=2u l=1.2u
XRB1 vbv0 vbv1 vss rppd w=2u l=6.4u
XRB2 vbv1 vbv2 vss rppd w=2u l=6.4u
XRB3 vbv2 vbv3 vss rppd w=2u l=6.4u
XRB4 vbv3 vss vss rppd w=2u l=19.6u
XCB0 vbv0 vss cap_cmim w=12u l=12u $ common-mode bypass
XCB1 vbv1 vss cap_cmim w=12u l=12u $ common-mode bypass
XCB2 vbv2 vss cap_cmim w=12u l=12u $ common-mode bypass
XCB3 vbv3 vss cap_cmim w=12u l=12u $ common-mode bypass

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
XCWP0 vsp0 vss cparasitic c=2f
XCWN0 vsn0 vss cparasitic c=2f
XCWP1 vsp1 vss cparasitic c=2f
XCWN1 vsn1 vss cparasitic c=2f
XCWP2 vsp2 vss cparasitic c=2f
XCWN2 vsn2 vss cparasitic c=2f
XCWP3 vsp3 vss cparasitic c=2f
XCWN3 vsn3 vss cparasitic c=2f

.ends vco
