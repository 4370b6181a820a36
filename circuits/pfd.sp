* Tri-state phase-frequency detector with delayed reset
.subckt pfd ref fb up upb dn dnb vdd vss

* reference side, dynamic set stage
XPUX xup ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; weak precharge, loses to reset
XNUX xup rst vss vss sg13_lv_nmos w=2u l=0.13u ; fast reset of the set node
XPUY yup xup vdd vdd sg13_lv_pmos w=3u l=0.13u ; reset pull-up, sets overlap
XNUY yup ref mup vss sg13_lv_nmos w=1u l=0.13u ; evaluate on the clock edge
XNUM mup xup vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate while armed

* reference side, keeper and outputs
XPUK yup upi vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper
XNUK yup upi vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak keeper
XPUI upi yup vdd vdd sg13_lv_pmos w=2u l=0.13u ; fast into reset gate
XNUI upi yup vss vss sg13_lv_nmos w=1u l=0.13u ; fast into reset gate
XPUB upb upi vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives pump and controller
XNUB upb upi vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives pump and controller
XPUO up upb vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives pump and controller
XNUO up upb vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives pump and controller

* feedback side, dynamic set stage
XPDX xdn fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; weak precharge, loses to reset
XNDX xdn rst vss vss sg13_lv_nmos w=2u l=0.13u ; fast reset of the set node
XPDY ydn xdn vdd vdd sg13_lv_pmos w=3u l=0.13u ; reset pull-up, sets overlap
XNDY ydn fb mdn vss sg13_lv_nmos w=1u l=0.13u ; evaluate on the clock edge
XNDM mdn xdn vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate while armed

* feedback side, keeper and outputs
XPDK ydn dni vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper
XNDK ydn dni vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak keeper
XPDI dni ydn vdd vdd sg13_lv_pmos w=2u l=0.13u ; fast into reset gate
XNDI dni ydn vss vss sg13_lv_nmos w=1u l=0.13u ; fast into reset gate
XPDB dnb dni vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives pump and controller
XNDB dnb dni vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives pump and controller
XPDO dn dnb vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives pump and controller
XNDO dn dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives pump and controller

* reset gate
XPR1 rstb upi vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; reset nand
XPR2 rstb dni vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; reset nand
XNR1 rstb upi nr vss sg13_lv_nmos w=2u l=0.13u ; series stack, doubled
XNR2 nr dni vss vss sg13_lv_nmos w=2u l=0.13u ; series stack, doubled

* reset driver, its delay sets the overlap against dead zone
XPD3 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives both reset devices
XND3 rst rstb vss vss sg13_lv_nmos w=2u l=0.13u ; drives both reset devices

* wire loads
XCW1 yup vss cparasitic c=1f
XCW2 ydn vss cparasitic c=1f
XCW3 up vss cparasitic c=3f
XCW4 upb vss cparasitic c=3f
XCW5 dn vss cparasitic c=3f
XCW6 dnb vss cparasitic c=3f
XCW7 rst vss cparasitic c=2f
.ends pfd
