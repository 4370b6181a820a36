* Adaptive bandwidth controller, drives the pump bias V_B
.subckt bandwidth_control up dn fallback vfloor vb wide vdd vss

* fallback inverter
XPFI fallbackb fallback vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter
XNFI fallbackb fallback vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* phase error pulse, up xor dn
XPN1 pn1 up vdd vdd sg13_lv_pmos w=1u l=0.13u ; nor
XPN2 both0 dn pn1 vdd sg13_lv_pmos w=1u l=0.13u ; nor
XNN1 both0 up vss vss sg13_lv_nmos w=0.5u l=0.13u ; nor
XNN2 both0 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ; nor
XPX1 px up vdd vdd sg13_lv_pmos w=1u l=0.13u ; aoi
XPX2 px dn vdd vdd sg13_lv_pmos w=1u l=0.13u ; aoi
XPX3 error both0 px vdd sg13_lv_pmos w=1u l=0.13u ; aoi
XNX1 error up nx vss sg13_lv_nmos w=0.5u l=0.13u ; aoi
XNX2 nx dn vss vss sg13_lv_nmos w=0.5u l=0.13u ; aoi
XNX3 error both0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; aoi

* blanking delay, hides the detector's own reset overlap
XPD1 ed1 error vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; slow inverter
XND1 ed1 error vss vss sg13_lv_nmos w=0.25u l=0.13u ; slow inverter
XPD2 ed2 ed1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; slow inverter
XND2 ed2 ed1 vss vss sg13_lv_nmos w=0.25u l=0.13u ; slow inverter
XPD3 ed3 ed2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; slow inverter
XND3 ed3 ed2 vss vss sg13_lv_nmos w=0.25u l=0.13u ; slow inverter
XPD4 errord ed3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; slow inverter
XND4 errord ed3 vss vss sg13_lv_nmos w=0.25u l=0.13u ; slow inverter
XCD2 ed2 vss cparasitic c=1f ; trims blanking, 1 fF since the inverter that drives XNCS adds its own delay

* delta-theta, nand of error, delayed error, below the clamp and not in fallback
* The comparator's output drives the nand directly, at the input nearest its output, because each
* gate between them adds delay in which the pulse keeps charging C_BW past the clamp.
XPT1 dthetab error vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand4
XPT2 dthetab errord vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand4
XPT3 dthetab below vdd vdd sg13_lv_pmos w=2u l=0.13u ; fast cut
XPT4 dthetab fallbackb vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand4
XNT3 dthetab below nt1 vss sg13_lv_nmos w=2u l=0.13u ; series stack
XNT1 nt1 error nt2 vss sg13_lv_nmos w=2u l=0.13u ; series stack
XNT2 nt2 errord nt3 vss sg13_lv_nmos w=2u l=0.13u ; series stack
XNT4 nt3 fallbackb vss vss sg13_lv_nmos w=2u l=0.13u ; series stack

* charge path into C_BW, a T-switch
* XPCH times every pulse, and when off it still leaks about 60 nA from vdd at ff and 125 C, which
* held V_B 11 mV above vfloor through R_BW. XNCS next to V_B is off with tee held at vfloor, so it sees
* no voltage and the leak goes to vfloor instead.
* The series resistor sets the charge current, so it spreads less over corners than a bare switch.
* Its value trades the slow corner's rise from the floor against the step past the clamp at fast.
XPCH charge dthetab vdd vdd sg13_lv_pmos w=6u l=0.13u ; low-ohmic switch, its edges time the pulse and the cut
XRCH charge tee vss rppd w=1u l=10.2u ; 2.7 kOhm, with XNCS about 240 to 380 uA at the floor
XPDT dtheta dthetab vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives XNCS, small load on dthetab
XNDT dtheta dthetab vss vss sg13_lv_nmos w=1u l=0.13u ; drives XNCS, small load on dthetab
XNCS tee dtheta vb vss sg13_lv_nmos w=10u l=0.13u ; NMOS, a PMOS at V_B has too little gate drive
XNCT tee dthetab vfloor vss sg13_lv_nmos w=0.3u l=1u ; weak holder, sinks the leak but little of a pulse

* XNCS is wide because near the clamp at slow it has only about 0.7 V of gate drive. Its channel
* charge leaves V_B about 6 fC short at every turn-off, some 20 ps of blanking at typical.

* C_BW and R_BW to the floor
XCBW vb vss cap_cmim w=90u l=90u ; 12 pF
XRBW vb vfloor vss rppd w=0.5u l=404u ; 208 kOhm, 2.8 us with C_BW

* fallback pins vb to the floor
* The pin's gate rises through about 7 ns of RC, so C_BW's charge ramps into the floor buffer
* instead of lifting vfloor before the buffer's follower takes it.
XRGS fallback fallback_slow vss rppd w=0.5u l=110u ; 57 kOhm
XCGS fallback_slow vss cap_cmim w=9u l=9u ; 0.12 pF, 0.1 pF let vfloor jump 11 mV at ff, 125 C and 1.26 V
XNFB vb fallback_slow vfloor vss sg13_lv_nmos w=2u l=0.13u ; low-ohmic to the floor
XPFB vb fallbackb vfloor vdd sg13_lv_pmos w=4u l=0.13u ; low-ohmic to the floor

* floor reference of the wide comparator
XNRF pref vfloor vss vss sg13_lv_nmos w=4u l=2u ; one finger of the pump device
XPRF pref pref vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ; 5 units, floor reference

* clamp comparator, four pump fingers at vb against 5 times their floor current
* One finger at a few uA slewed its node too slowly and stopped the charge cycles late.
XNKF kref vfloor vss vss sg13_lv_nmos w=16u l=2u ng=4 ; four fingers of the pump device
XPKF kref kref vdd vdd sg13_lv_pmos w=2u l=0.5u ; floor reference
XPKC csense kref vdd vdd sg13_lv_pmos w=10.7u l=0.5u ng=5 ; 5 times in the pump at its drain voltage
XNKC csense vb vss vss sg13_lv_nmos w=16u l=2u ng=4 ; four fingers of the pump device

* gain stages biased at their own threshold, so csense hardly moves
XPTA cdiff csense vdd vdd sg13_lv_pmos w=2u l=0.13u ; inverter
XNTA cdiff csense vss vss sg13_lv_nmos w=1u l=0.13u ; inverter
XRTA csense cdiff vss rppd w=0.5u l=39u ; 20 kOhm
XRTS cdiff camp vss rppd w=0.5u l=19.5u ; 10 kOhm
XPTB below camp vdd vdd sg13_lv_pmos w=2u l=0.13u ; inverter
XNTB below camp vss vss sg13_lv_nmos w=1u l=0.13u ; inverter
XRTB camp below vss rppd w=0.5u l=97u ; 50 kOhm, gain of 5

* wide comparator, one pump finger at vb against 3 times the floor current
XPRW narrow pref vdd vdd sg13_lv_pmos w=15u l=2u ng=15 ; 15 units, 3 times floor
XPRH hyst pref vdd vdd sg13_lv_pmos w=1u l=2u ; 1 unit of hysteresis
XPHS narrow wide hyst vdd sg13_lv_pmos w=0.5u l=0.13u ; switch
XNRW narrow vb vss vss sg13_lv_nmos w=4u l=2u ; one finger of the pump device

* wide output
XPW1 wn1 narrow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; minimum inverter
XNW1 wn1 narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
XPW2 wideb wn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; minimum inverter
XNW2 wideb wn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
XPW3 wide wideb vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives the filter switch
XNW3 wide wideb vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the filter switch

* wire loads
XCW1 vb vss cparasitic c=10f
XCW2 error vss cparasitic c=2f
XCW3 dthetab vss cparasitic c=2f
.ends bandwidth_control
