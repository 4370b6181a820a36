* mash2 in the transistor loop through d_cosim on Icarus
* Needs sg13g2_stdcell.spice and mash2_loop.vvp in the run folder.

.subckt mash_logic fb sel0 sel1 sel2 vdd vss vlogic=1.2

* Clock pin load
xclock fb_buffered fb vdd vss sg13g2_buf_1

* Logic
* The bridges default to 1 ns of delay, so they get 10 ps. The d_cosim delay
* of 200 ps stands for the clock-to-output time of the kit flip-flop
* (sg13g2_dfrbp_1 at typical). It must also stay above the largest time step
* around an fb edge, because a shorter one makes d_cosim cut the step and,
* at the slow corner, report time reversals.
aclock_in [%vd(fb_buffered vss)] [fb_digital] mash_clock_bridge
.model mash_clock_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=10p fall_delay=10p

amodulator [fb_digital] [sel0_digital sel1_digital sel2_digital] mash_modulator
.model mash_modulator d_cosim simulation="ivlng" sim_args=["mash2_loop.vvp"]
+ delay=200p

asel_out [sel0_digital sel1_digital sel2_digital] [sel0_drive sel1_drive sel2_drive]
+ mash_sel_bridge
.model mash_sel_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=20p t_fall=20p

* Output drivers
xsel0 sel0 sel0_drive vdd vss sg13g2_buf_1
xsel1 sel1 sel1_drive vdd vss sg13g2_buf_1
xsel2 sel2 sel2_drive vdd vss sg13g2_buf_1

.ends mash_logic
