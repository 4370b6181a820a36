* Low-voltage push-current charge pump with source switches
.subckt charge_pump up upb dn dnb vb ibias cal vmid out vdd vss

* cal inverter
XPCI calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter
XNCI calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* up switch drive, nand of up and calb
XPGU1 upsw up vdd vdd sg13_lv_pmos w=2u l=0.13u ; nand, falls with up
XPGU2 upsw calb vdd vdd sg13_lv_pmos w=2u l=0.13u ; nand
XNGU1 upsw up ngu vss sg13_lv_nmos w=3u l=0.13u ; series stack, fast fall
XNGU2 ngu calb vss vss sg13_lv_nmos w=3u l=0.13u ; series stack, fast fall

* down switch drive, nor of dnb and cal
XPGD1 pgd cal vdd vdd sg13_lv_pmos w=6u l=0.13u ; series stack, fast rise
XPGD2 dnsw dnb pgd vdd sg13_lv_pmos w=6u l=0.13u ; series stack, fast rise
XNGD1 dnsw dnb vss vss sg13_lv_nmos w=1u l=0.13u ; nor
XNGD2 dnsw cal vss vss sg13_lv_nmos w=1u l=0.13u ; nor

* replica branch at one third scale with always-on switches, its drain held at out
XNRS rsn vdd vss vss sg13_lv_nmos w=6u l=0.13u ; replica of pull switch
XNRV rep vb rsn vss sg13_lv_nmos w=16u l=2u ng=4 ; one third of the pull device
XPRV rep pgate rsp vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; one third of the push device
XPRS rsp vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; replica of push switch

* replica amplifier, sets pgate so that push equals pull at the present out
* Low-threshold NMOS pair in weak inversion, so the input range reaches down to 0.3 V.
XNAD ibias ibias vss vss sg13_lv_nmos w=3u l=2u ng=3 ; mirror of the 10 uA reference
XNAT tail ibias vss vss sg13_lv_nmos w=1u l=2u ; 3.3 uA tail
XNA1 amir rep tail vss sg13_lv_nmos w=10u l=1u ng=2 ; wide pair, weak inversion
XNA2 pgate out tail vss sg13_lv_nmos w=10u l=1u ng=2 ; wide pair, weak inversion
XPA1 amir amir vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
XPA2 pgate amir vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
* pgate is decoupled to vdd to hold it still against the push switch's source swing
XCPG pgate vdd cap_cmim w=36.5u l=36.5u ; 2 pF against kick

* push side, switch at the supply so it sees full gate drive
XPSW sp upsw vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ; about 20 mV drop at 240 uA
XPSO out pgate sp vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; saturated down to 0.25 V

* pull side
XNSO out vb sn vss sg13_lv_nmos w=48u l=2u ng=12 ; long against DIBL, 40 uA at vfloor
XNSW sn dnsw vss vss sg13_lv_nmos w=18u l=0.13u ng=3 ; about 10 mV drop at 240 uA

* calibration hold of out at vmid
XNCH out cal vmid vss sg13_lv_nmos w=2u l=0.13u ; holds 95 pF at vmid
XPCH out calb vmid vdd sg13_lv_pmos w=4u l=0.13u ; holds 95 pF at vmid

* wire loads
XCW1 out vss cparasitic c=10f
XCW2 pgate vss cparasitic c=5f
XCW3 upsw vss cparasitic c=3f
XCW4 dnsw vss cparasitic c=3f
.ends charge_pump
