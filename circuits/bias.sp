* Threshold-referenced bias with start-up and power-down
.subckt bias en ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd vss

* enable inverter
XPEN enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter
XNEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* reference core, I = Vgs(XNM1) / XRR1, XNM1 near its zero-TC point
XNM1 gate2 src2 vss vss sg13_lv_nmos w=2u l=2u ; about 0.45 V at 10 uA, near zero TC
XNM2 pgate gate2 src2 vss sg13_lv_nmos w=20u l=1u ng=2 ; wide, keeps gate2 below 0.9 V
XRR1 src2 vss vss rppd w=1u l=179.5u ; 46 kOhm, 10 uA
XPM1 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ; 10 uA unit
XPM2 gate2 pgate vdd vdd sg13_lv_pmos w=4u l=1u ; 10 uA unit
XCC1 gate2 vss cap_cmim w=15u l=15u ; 0.34 pF, core loop stability

* Start-up lifts gate2 through a follower while the core carries no current, so the core pulls
* pgate down at its own current and the mirrors rise without overshoot, to 90% in 140 to 230 ns.
* A kick straight on pgate overshot them fourfold at power-up, because pgate passed its final
* level before the core's gate2 had charged.
XPS1 kick enb vdd vdd sg13_lv_pmos w=0.5u l=20u ; weak pull-up, under 1 uA
XNS2 kick src2 vss vss sg13_lv_nmos w=1u l=0.5u ; senses core current
XNS3 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds kick low when off
XNS4 vdd kick gate2 vss sg13_lv_nmos w=0.5u l=0.5u ; follower, gate2 stays a threshold below kick

* power-down clamps
XPPD pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ; turns the mirrors off
XNPD gate2 enb vss vss sg13_lv_nmos w=1u l=0.13u ; turns the core off

* output mirrors, 10 uA a unit
XPOV ibias_vco pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=20 ; 20 units, 200 uA
XPOD ibias_div pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ; 10 units, 100 uA
XPOB ibias_buf pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ; 10 units, 100 uA
XPOP ibias_pump pgate vdd vdd sg13_lv_pmos w=4u l=1u ; 1 unit, 10 uA

* window centre, 20 uA into rppd
XPOM vmid pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 2 units, 20 uA
XRMD vmid vss vss rppd w=1u l=111u ; 28.5 kOhm for 0.57 V
XCMD vmid vss cap_cmim w=30u l=30u ; 1.35 pF, quiet vmid

* floor of V_B, replica of the pump's vb device at a quarter scale
* The replica loop sets the level and a flipped follower holds it. When fallback dumps C_BW onto
* vfloor, the follower's drain fsink rises and XNFS sinks the charge, so the comparators keep their reference.
* The follower's current sets how fast fsink answers. At about 55 uA a pin from the clamp lifted vfloor
* 11 mV at ff, 125 C and 1.26 V, where weak inversion gives the least gain for its current.
XPOF fdrain pgate vdd vdd sg13_lv_pmos w=2.95u l=1u ; sets the floor, 27.3 uA in the pump at typical, trimmed for the raised fdrain
XNFR fdrain vfloor vss vss sg13_lv_nmos w=12u l=2u ng=3 ; a quarter of the pump device
XCFD fdrain vss cap_cmim w=14u l=14u ; 0.3 pF, keeps the replica loop slower than the follower, which rings without it
XPFS fsink pgate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 ; about 100 uA, sets the follower's speed
XNFF fsink fdrain vfloor vss sg13_lv_nmos w=16u l=0.3u ng=4 ; level shift about 0.42 V, near weak inversion for gain
XNFS vfloor fsink vss vss sg13_lv_nmos w=12u l=0.2u ng=3 ; wide and short, little gate swing for the dump current
XRFL vfloor vss vss rppd w=0.5u l=110u ; 57 kOhm, takes vfloor to vss when disabled
XCFL vfloor vss cap_cmim w=80u l=80u ; 9.6 pF, holds vfloor for the nanosecond before the follower responds

* wire loads
XCW1 pgate vss cparasitic c=10f
XCW2 gate2 vss cparasitic c=5f
XCW3 fsink vss cparasitic c=5f
XCW4 fdrain vss cparasitic c=5f
.ends bias
