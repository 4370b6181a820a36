* Cascode voltage switch preamplifier, CML to rail swing
.subckt cvs_preamp inp inn out vdd vss

* switch pair with cross-coupled loads
XMN1 xn inp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ overpowers the load from 0.6 V up
XMN2 xp inn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ overpowers the load from 0.6 V up
XMP1 xn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ fast rise, set against the pair
XMP2 xp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ fast rise, set against the pair

* output driver for the prescaler clock
* The first inverter's NMOS is wider than its PMOS, so its low threshold restores the duty cycle
* that the slow rise of xp takes away (49 to 51% at 3.5 GHz at every corner). With equal widths the
* high phase fell to 37% at 4.8 GHz with ss transistors, bcs resistors and twice the estimated wire
* loads, and the prescaler failed.
XMN3 yb xp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ low threshold
XMP3 yb xp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 $ low threshold
XMN4 out yb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drives three clock inputs
XMP4 out yb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ drives three clock inputs

.ends cvs_preamp
