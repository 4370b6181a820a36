* Second-order passive loop filter with switched zero
.subckt loop_filter ctrl wide vdd vss

* zero resistor, 8 kOhm split so that the wide mode leaves 3.8 kOhm
* The wide zero sets the adaptive relock tail at the slow corner, so a bit more than half is shorted.
XR1 ctrl mid vss rppd w=2u l=27.5u ; 3.58 kOhm
XR2 mid top vss rppd w=2u l=34u ; 4.42 kOhm, shorted while wide

* C1 and C2
XC1 top vss cap_cmim w=245u l=245u ; 90 pF
XC2 ctrl vss cap_cmim w=54.8u l=54.8u ; 4.5 pF

* XR2 shorted while wide, by a complementary pair that stays low-ohmic over the window
XPWI wideb wide vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the pmos switch
XNWI wideb wide vss vss sg13_lv_nmos w=1u l=0.13u ; drives the pmos switch
XNSH mid wide top vss sg13_lv_nmos w=20u l=0.13u ng=4 ; about 200 Ohm with its pair
XPSH mid wideb top vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; about 200 Ohm with its pair

* wire load
XCW1 ctrl vss cparasitic c=10f
.ends loop_filter
