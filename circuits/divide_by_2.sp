* MCML divide-by-2 on the VCO tank
.subckt divide_by_2 inp inn ibias outp outn vdd vss

* bias diode, mirrored by the clock pairs
XMD ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 1:3 to each clock device at rest
XCD ibias vss cap_cmim w=8u l=8u $ 100 fF, quiets the bias at 2f

* clock coupling from the tank, which sits at vdd
XCC1 inp ckp cap_cmim w=8u l=8u $ 100 fF, passes most of the swing
XCC2 inn ckn cap_cmim w=8u l=8u $ 100 fF, passes most of the swing
XRB1 ckp ibias vss rppd w=0.5u l=20u $ 10 kohm, 160 MHz high-pass
XRB2 ckn ibias vss rppd w=0.5u l=20u $ 10 kohm, 160 MHz high-pass

* master latch, transparent while ckp is high
* The diode is a third of a clock device so that the swing stays above 0.5 V with ss transistors and
* bcs resistors. Near 0.35 V the preamp's high phase narrows until the prescaler drops clocks. The
* current is raised through the diode, not the clock devices, to keep the load on the tank.
XRM1 vdd mp vss rppd w=1u l=3.6u $ 1 kohm, 0.75 V swing
XRM2 vdd mn vss rppd w=1u l=3.6u $ 1 kohm, 0.75 V swing
XMS1 mn outn sm vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ sense pair
XMS2 mp outp sm vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ sense pair
XML1 mn mp lm vss sg13_lv_nmos w=7.5u l=0.13u ng=3 $ latch loop gain above 2
XML2 mp mn lm vss sg13_lv_nmos w=7.5u l=0.13u ng=3 $ latch loop gain above 2
XMC1 sm ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ clock device, carries the full current
XMC2 lm ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ clock device, carries the full current

* slave latch, transparent while ckn is high
XRS1 vdd outp vss rppd w=1u l=3.6u $ 1 kohm, 0.75 V swing
XRS2 vdd outn vss rppd w=1u l=3.6u $ 1 kohm, 0.75 V swing
XMS3 outn mp ss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ sense pair
XMS4 outp mn ss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ sense pair
XML3 outn outp ls vss sg13_lv_nmos w=7.5u l=0.13u ng=3 $ latch loop gain above 2
XML4 outp outn ls vss sg13_lv_nmos w=7.5u l=0.13u ng=3 $ latch loop gain above 2
XMC3 ss ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ clock device, carries the full current
XMC4 ls ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ clock device, carries the full current

.ends divide_by_2
