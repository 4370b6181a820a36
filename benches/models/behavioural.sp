* Behavioural stand-ins for Kentri's blocks, with the transistor blocks' names and ports
* A deck that includes this file ahead of the transistor netlist runs these in their place, since
* ngspice keeps the first definition of a subcircuit. They serve for bring-up and for the settling run.

* oscillator: quadrature state pair on 1 pF, rotating at 3.5 GHz at 0.57 V with 250 MHz/V,
* amplitude held near 0.4 V
.subckt vco ctrl bank0 bank1 bank2 ibias outp outn vdd vss
cx x vss 1p
cy y vss 1p
bx vss x i={1p*(-6.2832*(3.5g+250meg*(v(ctrl)-0.57))*v(y)+6g*(1-(v(x)*v(x)+v(y)*v(y))/0.16)*v(x))}
by vss y i={1p*(6.2832*(3.5g+250meg*(v(ctrl)-0.57))*v(x)+6g*(1-(v(x)*v(x)+v(y)*v(y))/0.16)*v(y))}
* start-up kick
ikick vss x pulse(0 10u 0 10p 10p 50p 1)
boutp outp vss v={v(vdd)-0.35+0.5*v(x)}
boutn outn vss v={v(vdd)-0.35-0.5*v(x)}
.ends vco

.subckt output_buffer inp inn ibias outp outn vdd vss
boutp outp vss v={v(vdd)-0.3+0.5*(v(inp)-v(inn))}
boutn outn vss v={v(vdd)-0.3-0.5*(v(inp)-v(inn))}
.ends output_buffer

* divider chain: the whole ratio of 28 sits in the first stage, the rest pass the clock on
.subckt divide_by_2 inp inn ibias outp outn vdd vss
bdiff diff vss v={v(inp)-v(inn)}
adiff [diff] [clock] zero_cross
adivide clock divided divider
adac [divided] [outp] rail
ainv divided divided_bar inverter
adac_bar [divided_bar] [outn] rail
.model zero_cross adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor=28 high_cycles=14 i_count=0 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model rail dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends divide_by_2

.subckt cvs_preamp inp inn out vdd vss
bout out vss v={v(vdd)*(1+tanh(20*(v(inp)-v(inn))))/2}
.ends cvs_preamp

.subckt prescaler_45 clk mode out vdd vss
bout out vss v={v(clk)}
.ends prescaler_45

.subckt modulus_counter clk sel0 sel1 sel2 mode out vdd vss
bout out vss v={v(clk)}
bmode mode vss v=0
.ends modulus_counter

* tri-state detector with 150 ps of reset delay
.subckt pfd ref fb up upb dn dnb vdd vss
aref [ref] [dref] half_rail
afb [fb] [dfb] half_rail
aup one dref null reset dup dupb flop
adn one dfb null reset ddn ddnb flop
aand [dup ddn] reset reset_gate
aone [vdd] [one] half_rail
aout [dup dupb ddn ddnb] [up upb dn dnb] rail
.model half_rail adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model reset_gate d_and(rise_delay=150p fall_delay=10p)
.model rail dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd

* pump current 40 uA at the floor, 240 uA at the clamp, 0.3 V above it
.subckt charge_pump up upb dn dnb vb ibias cal vmid out vdd vss
bpump vss out i={(40u+200u*min(max((v(vb)-0.4)/0.3,0),1))*(v(up)-v(dn))/1.2}
.ends charge_pump

* delta-theta charge, 3 us decay, clamp 0.3 V above the floor
.subckt bandwidth_control up dn fallback vfloor vb wide vdd vss
bcharge vss vb i={v(fallback)<0.6 ? (v(vb)<0.7 ? 60u*max(abs(v(up)-v(dn))/1.2-0.02,0) : 0) : 0}
rbw vb vfloor 300k
cbw vb vss 10p
bwide wide vss v={v(vb)>0.55 ? v(vdd) : 0}
.ends bandwidth_control

.subckt loop_filter ctrl wide vdd vss
rupper ctrl middle 4k
rlower middle lower 4k
swide middle lower wide vss shorting
c1 lower vss 90p
c2 ctrl vss 4.5p
.model shorting sw(vt=0.6 vh=0.05 ron=50 roff=1g)
.ends loop_filter

.subckt bias en ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd vss
ivco vdd ibias_vco 200u
idiv vdd ibias_div 100u
ibuf vdd ibias_buf 100u
ipump vdd ibias_pump 10u
vmid vmid vss 0.57
vfloor vfloor vss 0.4
.ends bias
