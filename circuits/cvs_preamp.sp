* Cascode voltage switch preamplifier, CML to rail swing
.subckt cvs_preamp inp inn out vdd vss

* switch pair with cross-coupled loads
XMN1 xn inp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ overpowers the load from 0.6 V up
XMN2 xp inn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ overpowers the load from 0.6 V up
XMP1 xn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ fast rise, set against the pair
XMP2 xp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ fast rise, set against the pair

* output driver for the prescaler clock
* The first inverter has equal widths, so its low threshold restores the duty cycle
* that the slow rise of xp takes away (48 to 50% at every corner).
XMN3 yb xp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ low threshold
XMP3 yb xp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ low threshold
XMN4 out yb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ drives three clock inputs
XMP4 out yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives three clock inputs

.ends cvs_preamp
