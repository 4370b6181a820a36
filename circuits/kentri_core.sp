* Kentri clock generator, analog top level
.subckt kentri_core refclk ckout_p ckout_n fb sel0 sel1 sel2 bank0 bank1 bank2 fallback cal en vdd vss

* bias
xbias en ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd vss bias

* oscillator and output
xvco ctrl bank0 bank1 bank2 ibias_vco tankp tankn vdd vss vco
xbuffer tankp tankn ibias_buf ckout_p ckout_n vdd vss output_buffer

* feedback divider
xhalf tankp tankn ibias_div halfp halfn vdd vss divide_by_2
xpreamp halfp halfn divclk vdd vss cvs_preamp
xprescaler divclk mode prescaled vdd vss prescaler_45
xcounter prescaled sel0 sel1 sel2 mode fb vdd vss modulus_counter

* detector, pump, controller, filter
xpfd refclk fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb vb ibias_pump cal vmid ctrl vdd vss charge_pump
xcontrol up dn fallback vfloor vb wide vdd vss bandwidth_control
xfilter ctrl wide vdd vss loop_filter

* wire loads, estimated from the floorplan
* tank to divider and buffer, about 150 um of Metal5 a side
xwire_tankp tankp vss cparasitic c=15f
xwire_tankn tankn vss cparasitic c=15f
* divider to detector and logic, about 200 um
xwire_fb fb vss cparasitic c=20f
* ctrl from filter to varactors, about 150 um
xwire_ctrl ctrl vss cparasitic c=15f
* detector to pump and controller
xwire_up up vss cparasitic c=5f
xwire_dn dn vss cparasitic c=5f
xwire_upb upb vss cparasitic c=5f
xwire_dnb dnb vss cparasitic c=5f
* bias lines across the macro, about 300 um each
xwire_ibias_vco ibias_vco vss cparasitic c=30f
xwire_ibias_div ibias_div vss cparasitic c=30f
xwire_ibias_buf ibias_buf vss cparasitic c=30f
xwire_ibias_pump ibias_pump vss cparasitic c=30f
.ends kentri_core
