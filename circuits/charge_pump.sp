* Low-voltage push-current charge pump with steered current sources
.subckt charge_pump up upb dn dnb vb ibias cal vmid out vdd vss

* cal inverter
XPCI calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter
XNCI calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* push steering drive, nand and nor of up and calb
* The two gates of a pair are interlocked: each leaves its on level only after the other has reached its own,
* so the source always has a path (after 1-V 7-mW Dual-Band Fast-Locked Frequency Synthesizer, section 3.3).
XNUA upon up nua vss sg13_lv_nmos w=6u l=0.13u ; series stack, turns the out side on
XNUB nua calb vss vss sg13_lv_nmos w=6u l=0.13u ; series stack
XPUA pua up vdd vdd sg13_lv_pmos w=4u l=0.13u ; nand pull-up
XPUB pua calb vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand pull-up, static in operation
XPUC upon upoff pua vdd sg13_lv_pmos w=4u l=0.13u ; interlock, waits for the dump side
XNUC upoff upb vss vss sg13_lv_nmos w=0.7u l=0.13u ; nor, weak, trims push charge against pull
XNUD upoff cal vss vss sg13_lv_nmos w=1u l=0.13u ; nor
XPUD pud upb vdd vdd sg13_lv_pmos w=6u l=0.13u ; series stack, no cal device since upon blocks it in cal
XPUF upoff upon pud vdd sg13_lv_pmos w=6u l=0.13u ; interlock, waits for the out side

* pull steering drive, the dual of the push side
XPDA pda dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ; series stack, turns the out side on
XPDB dnon cal pda vdd sg13_lv_pmos w=6u l=0.13u ; series stack
XNDA nda dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ; nor pull-down
XNDB nda cal vss vss sg13_lv_nmos w=1u l=0.13u ; nor pull-down, static in operation
XNDC dnon dnoff nda vss sg13_lv_nmos w=1.5u l=0.13u ; interlock, waits for the dump side
XPDC dnoff dn vdd vdd sg13_lv_pmos w=2u l=0.13u ; nand, trims pull charge against push
XPDD dnoff calb vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand
XNDD dnoff dn ndd vss sg13_lv_nmos w=3u l=0.13u ; series stack, no cal device since dnon blocks it in cal
XNDF ndd dnon vss vss sg13_lv_nmos w=3u l=0.13u ; interlock, waits for the out side

* push source, never off
XPSO sp pgate vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; saturated down to 0.25 V

* push steering, a cascode near the bottom of the window and a switch above
XPPO sp upon out vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; to out
XPPD sp upoff dump vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; to dump

* pull source, never off
XNSO sn vb vss vss sg13_lv_nmos w=48u l=2u ng=12 ; long against DIBL

* pull steering, a switch near the bottom of the window and a cascode above
XNNO sn dnon out vss sg13_lv_nmos w=3u l=0.13u ; to out
XNND sn dnoff dump vss sg13_lv_nmos w=3u l=0.13u ; to dump

* replica branch at one third scale with its switches always on, its middle held at out
XNRV rsn vb vss vss sg13_lv_nmos w=16u l=2u ng=4 ; one third of the pull device
XNRS rsn vdd rep vss sg13_lv_nmos w=1u l=0.13u ; one third of the pull switch, on
XPRS rsp vss rep vdd sg13_lv_pmos w=2u l=0.13u ; one third of the push switch, on
XPRV rsp pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; one third of the push device

* replica amplifier, sets pgate so that push equals pull at the present out
* Low-threshold NMOS pair near weak inversion, so the input range reaches down to 0.3 V.
XNAD ibias ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 ; mirror of the 10 uA reference
XNAT tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=16 ; 50 uA tail, moves pgate 0.12 V in about 6 ns
XNA1 amir rep tail vss sg13_lv_nmos w=20u l=1u ng=4 ; wide pair, moderate inversion at 25 uA
XNA2 pgate out tail vss sg13_lv_nmos w=20u l=1u ng=4 ; wide pair, moderate inversion at 25 uA
XPA1 amir amir vdd vdd sg13_lv_pmos w=12u l=0.5u ; mirror load, short to keep its pole above the crossover
XPA2 pgate amir vdd vdd sg13_lv_pmos w=12u l=0.5u ; mirror load
* pgate is decoupled to vdd to hold it still against the push source's drain swing
XCPG pgate vdd cap_cmim w=36.5u l=36.5u ; 2 pF against kick, the loop's dominant pole

* replica loop compensation
* On its own, rep integrates the push-pull difference on about 20 fF, so the loop through pgate and rep
* has two integrators and rings. A series R-C makes rep resistive above about 3.4 MHz, so the loop
* crosses over at 6 to 90 MHz with one pole. The capacitor returns to out, not a supply, so that out's
* own motion draws no current through the replica.
* The resistor sits on the out side, so that repz has a DC path to a held node at the operating point.
XCR rep repz cap_cmim w=90u l=90u ; 12 pF, zero well below the crossover
XRR repz out vss rppd w=1u l=15u ; 3.9 kOhm, sets the crossover

* dump follower, holds dump at out
* Its sink is a vb device, so its standing current follows the pump current.
XNBT btail ibias vss vss sg13_lv_nmos w=2u l=2u ; 6.7 uA tail
XNB1 bmir dump btail vss sg13_lv_nmos w=10u l=1u ng=2 ; wide pair, weak inversion
XNB2 bgate out btail vss sg13_lv_nmos w=10u l=1u ng=2 ; wide pair, weak inversion
XPB1 bmir bmir vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
XPB2 bgate bmir vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
XPBO dump bgate vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4 ; sources up to the clamp current
XNBS dump vb vss vss sg13_lv_nmos w=60u l=2u ng=15 ; 1.25 times the pull device
XCBM bgate dump cap_cmim w=18u l=18u ; 0.5 pF Miller
XCBD dump vss cap_cmim w=14u l=14u ; 0.3 pF

* calibration hold of out at vmid
XNCH out cal vmid vss sg13_lv_nmos w=2u l=0.13u ; holds 95 pF at vmid
XPCH out calb vmid vdd sg13_lv_pmos w=4u l=0.13u ; holds 95 pF at vmid

* wire loads
XCW1 out vss cparasitic c=10f
XCW2 pgate vss cparasitic c=5f
XCW3 upon vss cparasitic c=3f
XCW4 upoff vss cparasitic c=3f
XCW5 dnon vss cparasitic c=3f
XCW6 dnoff vss cparasitic c=3f
XCW7 dump vss cparasitic c=10f
XCW8 sp vss cparasitic c=5f
XCW9 sn vss cparasitic c=5f
XCW10 rep vss cparasitic c=5f
XCW11 repz vss cparasitic c=150f ; bottom plate of XCR
.ends charge_pump
