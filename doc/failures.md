# Design failures

Each entry is a failure met while designing Kentri, with its cause and the fix.

## The MASH's select bits followed fb by 1.1 ns

`d_cosim` adds 1 ns to its outputs unless told otherwise, so sel changed about 1.1 ns after fb instead of one flip-flop delay. Its `delay` is now set explicitly.

## Time reversals in the co-simulation at the slow corner

With a 10 ps `d_cosim` delay, the co-simulation cut time steps shorter than ngspice's own step near an edge and printed 286 time-reversal errors at the slow corner with spread on, although sel was still right. The delay is now 200 ps, which is the clock-to-output time of a kit flip-flop (sg13g2_dfrbp_1, 0.19 to 0.29 ns at typical) and stays above the largest step near an edge.

## The MASH started unknown in Icarus

A reset held low from time zero leaves Icarus's flip-flops unknown until the first clock edge, because no falling edge of the reset ever happens. The testbench and the co-simulation wrapper now drive the reset low one delta after time zero.

## Varactor tuning curve centred outside the window

With the varactors' source, drain and well tied to the tank (at vdd) and their gates on ctrl, the tuning curve was centred near ctrl = 0.75 V and flat below 0.4 V, so code 0 tuned only −78 and +102 MHz around vmid. The varactors are now AC coupled to the tank through cap_cmim, with source, drain and well biased through rppd at 0.82 vdd, which centres the curve on vmid.

## Slow varactor bias moved the frequency during the bench

The first varactor bias network (21 kΩ and 2.5 pF, 50 ns) let rectified charge move the frequency by 11 MHz over 150 ns, so the stepped vco bench read wrong values. It is now 2.9 kΩ and 1.6 pF (about 6 ns), and each ctrl level runs 15 ns.

## Kvco is twice the plan's figure

The plan took Kvco as about 250 MHz/V at the lock point. The varactors needed for the bank overlap and for the temperature case of the second review (S1) give 482 to 636 MHz/V at vmid over codes and corners (vco bench and its scratch runs at typical, slow and fast). The pump currents are scaled down in proportion so that the product of pump current, filter resistance and Kvco stays where the loop plan puts it.

## The divide-by-2 with a tail did not divide at the slow corner

Four stacked devices (load, latch pair, clock device, tail) left no headroom at 1.14 V and 125 °C. The tail is gone, and the clock devices are biased as mirrors of the ibias diode through the AC coupling.

## The divide-by-2 sat at its balanced point

With identical halves and no device noise, the MCML latch never left its balanced DC solution. A latch gain of about 1.2 also made it marginal, so the loads went to 1 kΩ and the latch pairs to 5 µm. For a while one master load resistor was 3% longer to push it off balance, which built a simulation aid into the product. The halves are identical again, and every bench starts the master latch from an `.ic` (mp at vdd, mn 0.6 V lower).

## The divide-by-2 failed behind the real VCO at the slow corner

With the VCO's 0.41 V tank swing at slow, the clock devices were biased so high that they never switched off. Widening the bias diode from 1 µm to 3 µm lowered their gate bias, and the current with it.

## The prescaler divided by 6 at 4 GHz at the slow corner

The CVS preamplifier's output had a 30% duty cycle, because its cross-coupled node rises more slowly than it falls. Stronger PMOS loads and an equal-width first inverter bring it to 48 to 50% at every corner.

## Divide-by-4 became divide-by-5 at 2.2 GHz

The prescaler's large output buffer loaded q2b, which is inside the divide-by-4 loop. The output is now buffered off q2.

## The whole divider chain has no DC solution at slow and −40 °C

Each block converges alone, but the chain's operating point gives NaN at ss, 1.14 V and −40 °C, a crossing outside the three sign-off corners. The divider bench now starts from zero state with the supply up (`uic`) and the latch `.ic`, and counts 41 periods with no miscount at slow and −40 °C.

## Pump pull device in weak inversion did not match the push side

With the pull device in weak inversion, drain-induced barrier lowering moved the DN current by 25% over ctrl = 0.30 to 0.84 V, a 27% UP/DN mismatch, and lengths of 2 to 4 µm still left 13 to 19%. A one-third-scale replica branch, its drain held at out by an amplifier, now sets the push gate so that push equals pull at the present out. The mismatch is under 1% at the floor and 3% at the clamp (block bench `benches/blocks/charge_pump.sp`, three corners).

## UP current was slow to settle

The UP current took about 75 ns to settle after switch-on, because the switched source swung the push device's gate-source capacitance and kicked its gate by 120 mV. The push device is shorter (1 µm to 0.5 µm), and its gate has 2 pF of cap_cmim to vdd.

## Floor current 6% low

The vfloor replica ran with its own gate voltage as its drain voltage and without the pump's switch drop, so the pump carried 37.7 µA instead of 40 µA. A source follower now lifts the replica's drain to mid-window, and its feed mirror is 6% wider.

## Detector reset overlap of 400 ps

Two delay inverters in the reset path gave 400 ps of overlap. They are removed and the reset path is larger, which gives 133 to 245 ps over the corners.

## V_B reached the clamp in 565 ns at the slow corner

A bare charge PMOS gave only 53 µA at slow, with about 340 ps of blanking, against the 0.2 µs the relock budget needs. The charge path is now a switch and a 2.1 kΩ rppd (210 to 370 µA over corners) with 120 to 175 ps of blanking, and V_B reaches the clamp in 44 to 145 ns.

## R_BW · C_BW was 4.47 µs at the slow corner

The bias-dependent gate capacitance on vb and the rppd temperature coefficient add to the +10% of the passives. R_BW went from 247 kΩ to 208 kΩ, which gives 2.2 to 3.6 µs over the corners.

## Filter switch of about 1 kΩ at mid-window

The first switch that shorts half of R had about 1 kΩ at ctrl = 0.57 V against 4 kΩ. It is five times wider now (250 Ω or less), and it is a transmission gate, since an NMOS alone cannot conduct at ctrl = 0.84 V with a 1.14 V supply.

## Stepped ctrl read the drift bench's frequencies 6 to 13 MHz off

The first temperature-hold bench stepped ctrl within one transient, as the vco bench does. After a ctrl step, the varactors' bias network settles with a time constant of about 25 ns through the common-mode divider, so the readings were 6 to 13 MHz off. The drift bench now holds ctrl fixed from time zero in every run. The vco bench still steps ctrl every 15 ns, so its readings above 0.30 V can be a few MHz low; this is listed as open.

## The whole loop's operating point did not converge

With every block as transistors, ngspice's operating point failed gmin and source stepping and fell back on its transient ramp, which drops `.ic`, so the lock run started with ctrl at 0.21 V instead of its preset and took many minutes before the first time step. The lock bench now starts from zero state with the supply already up (`uic`), so it needs no operating point. Two traps came with that. A ramped supply forward-biased the PMOS drains on the preset ctrl and drained it, so the supply is up from the start. The kit's cap_cmim is a subcircuit with a series resistor, so an `.ic` on ctrl alone left the capacitor itself empty and ctrl fell to 0.15 V in the first picosecond, and the bench now also sets the capacitors' inner nodes.

## The detector paired the first reference edge with the wrong fb edge

The detector's start state after the operating point had UP set, so the first fb edge only cleared it, and the first reference edge was paired with the next fb edge, 6.6 ns away. The loop pumped the wrong way for about 80 ns and slipped a cycle before it locked (bring-up run with the oscillator and divider behavioural). The lock bench now places the first reference edge 1.3 ns after an fb edge, once the oscillator runs. DN is set by then, the first reference edge clears it, and every later pair is 1.3 ns apart. Until that edge, fallback holds V_B at its floor, as the sequencer will before acquisition, so the DN left set pulls ctrl down by only a few millivolts instead of driving it to the rail at the clamp current.

## The lock bench ran out of its 60 minutes in CI

The first full CI run on a clean clone ran the lock bench while the rest of the machine was busy with other simulations. Its preset search (up to four open-loop runs of 150 ns, one after another) and the 2.2 µs closed-loop run together passed the bench's 60-minute limit, and signoff reported the three lock rows as not measured. The closed-loop run alone had taken about 51 minutes of CPU in the bring-up harness on the same loaded machine. The preset search is now one open-loop run of 120 ns with two oscillator copies at 0.58 and 0.70 V, and ctrl is interpolated between them, which saves about five minutes. The closed-loop run itself is unchanged.

## The source-switched pump kept the controller wide in lock

The first pump switched its current sources at their sources, so those nodes shared charge with ctrl at every edge. In lock at typical fb lagged by 210 ps, UP lasted 254 ps longer than DN each cycle, and ctrl carried a 46 mV spike. Because 254 ps is more than the Δθ blanking, Δθ fired every cycle, V_B stayed at 0.335 V and `wide` stayed asserted (lock run on a clean clone of the first loop). The pump now keeps both sources on and steers each between ctrl and a dump node that a follower holds at ctrl, with interlocked switch drives. Its block bench gives a static offset of 11, 16 and 17 ps at typical, slow and fast.

## Transmission-gate steering floated the source node

The first rebuilt pump steered each source through CMOS transmission gates driven by one complementary pair that crossed at mid-rail. With ctrl near 0.57 V both gates were off at the crossing, so the source node floated and charged, and the static offset was 32, 166 and 207 ps at 0.57, 0.30 and 0.84 V (typical). Each source is now steered by single-polarity switches (PMOS for push, NMOS for pull), which act as cascodes at the end of the window where they cannot be fully on, and the pairs are interlocked.

## The interlocked drive was too slow for the pulses in lock

In lock the detector's pulses last about 175 ps at half supply. With three-device stacks in the interlocked drive, the push pair's dump switch never turned off (its gate reached only 0.36 V), so push current split between ctrl and the dump node and left 3.4 to 4.8 fC a cycle at zero skew, over 130 ps of offset. The cal device came out of the interlocked stacks, since the interlock already holds them in cal, and the remaining stacks were shortened.

## Detector outputs loaded unevenly by the steering gates

Large steering gates on up and upb slowed the detector's up edge to about 100 ps and put it 27 ps behind dn. Local input inverters balanced the load but made push start from upb and pull from dn, which was worse. The steering gates are now driven straight from the detector with small loads, and push is trimmed against pull with one device each.

## Charge integrals at default tolerances were meaningless

With trap at default tolerances and a 1 ns step limit, the pump bench's charge integral gave slopes of −50 to +210 µA against skew at the fast corner. With `trtol=1 reltol=1e-4` the figures agree with gear at 5 ps steps to 0.001 fC on a single-pump deck, for twice the CPU.

## Sampled loop lost half a degree to badly scaled coefficients

Sampling the linear loop with a small gain in seconds through `control.sample_system(..., method="impulse")` moved the phase margin by about 0.4°. The linear model now counts time in reference periods and takes the gain out before sampling, and agrees with an alias sum of the continuous loop for gains from 10⁻³ to 4·10⁸.

## The vco bench read the fast part of the tuning

The vco bench stepped ctrl every 15 ns, but the varactor bias relaxes over tens of nanoseconds after a step, so each level read a mix of the fast and the DC tuning. The bench now holds ctrl fixed from time zero at five levels and takes the fast gain from one 30 mV step at each level. The fast gain turned out lower than the DC gain (507 against 618 MHz/V at typical, the largest slopes of the vco bench), because a ctrl step first couples into the varactors' AC-coupled bias node, which then relaxes with a time constant of 15 to 19 ns. The plan had assumed the reverse.

## Cutting the VCO tail raised the DC Kvco past its bound

Cutting the tail from 3 to 2.4 mA lowered the tank swing by about a fifth and raised the DC Kvco by about as much (code 3 at typical between 0.58 and 0.70 V: 559 to 673 MHz/V), because a smaller swing averages the varactors' C-V curve less. At fast, code 0 reached 809 MHz/V against the 800 MHz/V bound. The tank is current-limited rather than voltage-limited, and at 3 mA the pair's largest gate-source voltage is 1.27 V against the kit's 1.65 V, so the tail stays at 3 mA.

## The start kick overstated the pair's voltages

The oscillator benches set one tank side to 1.1 V with `.ic`. The operating point then drove up to 67 mA through the tank coil at fast, and releasing it put 2.37 V across the pair in the first 0.1 ns, against 1.27 V in steady state. The kick is now 5 mV, and the tank still reaches full swing within a few nanoseconds.

## Trap read frequencies 0.1% low

With a fixed 5.7 ps step, trap advances an LC oscillator's phase by 2·atan(πfh) a step instead of 2πfh, so frequencies read about 4 MHz low at 3.5 GHz. The vco and drift benches now correct each reading with f = tan(πf′h)/(πh), which agrees with a run at half the step within 0.12 MHz at typical.

## V_B overshoots its clamp under a pulsed error

With 1 ns UP pulses every cycle, V_B rises past the comparator's DC cut-off (0.392 V at typical) to 0.426 V, because the comparator takes about three reference cycles to stop Δθ, and V_B then decays back through R_BW. The model takes the DC cut-off as the clamp, and the model bench prints the peak (`vb_peak_v`). The comparator's speed is still open.

## Blanking differs by a factor of three over the corners

The effective Δθ blanking, from the charge on C_BW per pulse, is 124 ps at typical, 74 ps at fast and 235 ps at slow (model bench). At slow the two detector leads give estimates 142 ps apart. The model takes the mean, and the bench prints the spread. Nothing is changed in the circuit yet.

## Fallback margin at fast and adaptive relock at slow missed in the model

The first model bench run on the rebuilt pump (floor 25 µA, wide filter 4.19 kΩ) gave a fallback phase margin of 38.7° at fast and an adaptive relock of 2.008 µs at slow. The margin came from the flat bottom of codes 6 and 7 (154 to 190 MHz/V), which the bank search never chooses at fast, and the margin rows are now taken over the window of the centre code and its two neighbours only. That left 44.5° at fast. The relock tail after V_B leaves the clamp decays with the wide zero (R_wide·C1 = 0.47 µs at slow), while the fallback margin at fast wants more pump current. The floor current (and with it the clamp) is now 10% higher and the wide resistance 10% lower (3.8 kΩ, with 4.42 of the 8 kΩ shorted). The model on the measured parameters with those changes gave 45.8° at fast and 1.81 µs at slow before the circuits were changed. A larger filter resistance with less current was tried in the model and made the adaptive relock worse (2.57 µs at slow), as the first review predicted.

## The spur bench's charge tolerance hid the offset

With ngspice's default chgtol (10 fC), the open-loop balance of the source-switched pump read 187 ps and the closed loop settled at 193 ps, against 166 ps with 20 ps steps, reltol 1e-4 and chgtol 0.1 fC. One picosecond of offset is worth only about 20 aC a cycle at the fallback current, so the truncation check let the pump's spikes through as error. The bench sets chgtol=1e-15, which agrees within 0.3 ps at twice the cost.

## The phase-domain divider ran 2.3 ppm fast

The first phase-domain model wrote 2π as 6.2832, so at fixed ctrl its fb period was 7.99998 ns and the phase walked 2 ps a microsecond. It now uses ngspice's `pi`.

## fb edges from a function of time had no breakpoints

A behavioural fb edge gives ngspice no breakpoint, so with 200 ps steps single cycles read the delay 4 ps off. A marker source placed breakpoints 80 ps either side of each expected fb edge, which cut the error to about 1 ps. Where the reference and fb edges coincided, single edges still came up to 9 ps late, and at fixed ctrl the delay read 0.3 to 5.3 ps off depending on where fb lay against the reference.

The marker's breakpoints lay only at the two ends of its window, so the step inside it still grew to tens of ps. A step guard now puts breakpoints every 10 ps within 100 ps of each place where fb's divided edge lies in lock, and the loop figures are read from the oscillator's phase node. At fixed ctrl with fb at 0, ±20 and ±40 ps from the reference, the fb waveform then stays within 0.5 ps of one offset over 200 cycles (`tests/test_phase_domain.py`). The `pfdcp` samples at slow that wandered by up to 12.8 ps within their 32 judged cycles wander by 0.44 to 3.89 ps on the same circuits (commit 4326cea, ten samples a corner), and by 0.19 to 1.13 ps at fast, so most of that wander was the bench's. One slow sample then stopped with a time step too small, where a 1 ns step crossed fb's unguarded falling edge, so the falling edges are guarded as well. The guard costs the `pfdcp` bench about half as much CPU again.

## The fallback loop took 2.7 µs to reach its offset

Started on an fb edge, the fallback loop needed 2.7 µs to settle at the first pump's 193 ps offset. The spur bench now starts at the delay of zero net pump charge found by short open-loop runs, with a third run at the first estimate because two runs extrapolated badly when the balance lay outside their bracket.

## The agreement runs are not in lock at the step

The agreement benches start the whole transistor loop on an fb edge with ctrl preset from fixed-ctrl oscillator copies. In the loop the oscillator runs 0.4 to 1.2% below those copies at the same mean ctrl, because ctrl carries 44 mV at twice the tank frequency and the swing takes about 200 ns to settle from power-up. At the 1 ns step, near 200 ns, the loop is still 0.6 to 0.9% off in frequency and 1.4 ns off in phase, so most of the response is frequency acquisition, and the model and the transistors differ by 16 to 71% of the step. In adaptive mode the pump's push current also falls far short for about 250 ns after power-up and while V_B rises, most likely because the replica amplifier slews the push gate's 2 pF slowly.

The second attempt took the two causes that the open-loop runs below found. The model's oscillator copies now see the filter's C2 on ctrl, and the loop runs start the bias block at its operating point. At typical the fallback run then agreed within 6.3% of the step (from 40.1%), and the adaptive run within 29.6% (from 41.6%). In the adaptive run the loop was still 0.48% slow at the step, and the transistor loop pulled it in more slowly than the model, so the phase error grew to 518 ps against the model's 225 ps. V_B had risen from the floor to the clamp in the 80 ns before the step, so the push current's lag behind V_B was the first suspect.

The third attempt gave the model that lag, 61 to 63 ns from a pump block run with V_B stepped at each corner, and started the model's push side from the run's V_B passed through the same lag. The adaptive runs then agreed within 28.8, 25.2 and 24.9% at typical, slow and fast, against 29.6, 30.0 and 25.0% without it, so the lag is not the main cause. In all three the transistor loop pulls the frequency error left at the step (0.3 to 0.5%) in more slowly than the model, with V_B above the clamp comparator's DC cut-off (0.437 V against 0.402 V at typical). The row stays open with its best figure, 24.9% at fast. With the split varactor and the faster replica amplifier the adaptive runs later agreed within 17.8, 14.1 and 11.2% (CI check of d9811d4), so the row is now met. The lag itself slows the model's adaptive relock at slow from 1.79 to 2.84 µs, past its 2 µs row. On the same parameters a lag of 30 ns gives 1.84 µs and one of 40 ns gives 2.82 µs, so the replica amplifier has to settle the push current within about 30 ns. The amplifier now does (below).

## The detector started with DN set

Under `uic` the detector starts with DN asserted, which pulls ctrl down until the first reference edge. The agreement bench presets the detector's set nodes high so that it starts reset.

## The oscillator's tuning depends on ctrl's impedance at twice the tank frequency

The model's tuning curves came from oscillator copies with ctrl held by an ideal source, and in the agreement runs the loop settled 36 mV above the ctrl that those curves gave for 3.5 GHz. The two varactors push their second-harmonic current into ctrl, and in the loop only the filter's C2 (4.5 pF, about 5 Ω at 7 GHz) takes it, so ctrl carries 40 mV peak-to-peak at 2f0. Open-loop copies of the oscillator with the whole divider chain, run for 400 ns with ctrl fed through the filter's resistance and C2, ran 37 MHz below the ideal-source copies at 0.62 V and 27 MHz below at 0.68 V on code 3 at typical, so the slope near lock rose from 460 to about 625 MHz/V. On code 0 at fast, between 0.57 and 0.705 V, the offset was 20 MHz and the slope did not change (757 against 759 MHz/V). A larger local bypass behind 80 Ω (10 and 20 pF) was tried in the same copies. It did not settle within 400 ns, because the varactors' rectified charge then drains through the filter resistance into a larger capacitance, and the ripple fell by less than the capacitance rose, so the circuit is unchanged. Every oscillator copy in the `model`, `vco` and `drift` benches now feeds ctrl through 100 Ω into a copy of C2 with 15 fF of wire, so that it sees what the loop sees, and each bench fails when ctrl's mean in a read window lies more than 2 mV from its source. With the curves measured that way, the model reads a fallback margin of 39.5° and an adaptive margin of 41.2° at fast, where the bottom of the window flattens to 153 MHz/V, and a fallback bandwidth of 0.623 MHz at typical, where the lock point steepens. The `vco` bench reads 819 MHz/V at fast on code 0 between 0.705 and 0.84 V, over the 800 MHz/V bound (a 45 ns run read 829 MHz/V there at 40 ns, so it is not a settling error). The same bench with ctrl held by an ideal source had read 672 MHz/V. A filter-only resize in the model (C1 1.0 to 1.6 times, R 0.85 to 1.0 times, R_wide 0.9 to 1.1 times) met both margins and the bandwidth only with C1 1.6 times larger, which put the adaptive relock at 2.3 to 2.6 µs at slow and fast, so the fix needed a flatter varactor curve, which the split varactor below gives.

## The bias block overshoots at power-up

From power-up the bias block's mirror gate takes about 150 ns to settle, and until then the oscillator's tail current runs up to half again its final value. In an open-loop copy at typical the differential swing was 2.4 V peak-to-peak at 40 ns against 1.34 V settled, and the frequency started 17 MHz low and rose until about 200 ns. A copy with ideal bias currents settled within 40 ns. The agreement runs therefore start the bias block from its own operating point (a bias-only `.op` at the corner). It stressed the cross-coupled pair beyond the settled figures that the `vco` bench prints, for about 100 ns at each power-up.

The start-up device pulled the mirror gate pgate down until the core carried current, while the core's gate2 charged its 0.34 pF only from the one-unit mirror, so pgate passed its final level first. In the startup block deck (`benches/blocks/startup.sp`, supply ramped in 20 ns, codes 0 and 7, ctrl at the window top and at the supply) the oscillator's reference current reached 4.3 to 4.7 times its settled value at fast, and the pair saw 2.19 V at fast and 1.82 V at typical on code 0 at 0.84 V (2.40 and 2.06 V with ctrl at the supply), over the kit's 1.65 V gate-source and 2.0 V drain ratings (SG13G2 Process Specification, section 2.1). The start-up device is now a follower from vdd into gate2, so the core pulls pgate down at its own current and the mirrors rise without overshoot, to 90% in 140 to 230 ns. Over a power-up the pair's largest voltage is now its settled value (1.175, 1.128 and 1.089 V at fast, typical and slow with ctrl at 0.84 V, 1.408 V at fast with ctrl at the supply). The loop benches start the bias block at its operating point, because its start is now slower.

## The push current lagged V_B

With the pump's UP held on and V_B stepped 130 mV up from its floor in 10 ns, the push current reached 63% of its change only after 62, 63 and 60 ns at typical, slow and fast (model bench's push run), because the replica amplifier's 3.3 µA tail slewed the push gate's 2 pF. A 10 µA tail reached the clamp current in about 40 ns but then swung between 125 and 156 µA for over 300 ns. The loop through pgate and the replica's middle node `rep` holds two integrators, because `rep` integrates the push-pull difference on about 20 fF, and a hand-run AC deck at typical gave 5 to 55° of margin. These were tried before the fix, each in hand-run step and AC decks:

- A resistor in series with the pgate capacitor (2 to 10 kΩ, 10 or 20 µA tail) gave 4 to 16 ns of lag, but 5 and 10 kΩ oscillated at the clamp and 1 to 2 kΩ overshot by 11 to 22%. The replica's gain changes about threefold from floor to clamp, so no single zero fits both ends.
- With a 20 µA tail the 2u/1u mirror loads could not carry 10 µA each at out = 0.84 V, and the loop lost its gain there. They are now 12u/0.5u.
- An 8 kΩ and 8 pF network from `rep` to ground met the lag, but the block bench's 270 mV step of out charged it through the replica, and the UP floor current read 34.9 µA against 27.3 µA DN.
- A network with 8 pF overshot by 10 to 14% and one with 16 pF left a 2.9% UP/DN difference at slow 140 ns after the out step.

The fix is a series R-C from `rep` to `out` (12 pF and 3.9 kΩ) with a 50 µA tail and a wider pair and loads. Hand-run AC decks gave 69 to 80° of margin over floor, clamp, the window and the corners with the resistor on the `rep` side. That order stopped the model bench's bias operating point on a singular matrix at `repz` at fast, so the resistor now sits on the `out` side, where `repz` has a DC path to a held node. The capacitor's 150 fF bottom plate then reaches `rep` above the zero and adds a pole near 270 MHz. In hand-run step decks with out at vmid, the push current now follows a V_B step with a lag of 8.2, 12.7 and 6.1 ns and an overshoot of 9.3, 8.5 and 12.5% at typical, slow and fast, against 6.5 to 7.8% with the other order. At out = 0.30 V the overshoot is 20 to 22%, because the amplifier's tail node sits near 70 mV there. In the `pfdcp` runs at slow the delay now wanders by up to 12.8 ps within a sample (14.3 ps with the first order of the network), against 4.3 ps before, and ctrl's ripple reaches 1.4 mV against 0.8 mV. At fast it wanders by at most 1.6 ps. That wander turned out to be the bench's, not the replica loop's (below).

## The pfdcp wander was the bench's time grid

The `pfdcp` samples at slow wandered by up to 12.8 ps within their 32 judged cycles. In the worst sample the open-loop balance run read fb 9 ps late at its zero crossing, so the loop started about 14 ps from its equilibrium and walked 7.0 ps in the judged cycles, and single fb edges read up to 4.8 ps off on top of that. The same sample with a 5 ps step everywhere wandered 2.0 ps with 0.66 mV of ctrl ripple, against 1.4 mV. The replica loop has 64 to 80° of phase margin over out and V_B at the three corners (AC runs with the loop broken at its input pair), and dump, rep and pgate are back within 6 ns of every pulse, so the pump is unchanged. The step guard (above) now covers the reference's edges as well as fb's, and every sample wanders at most 2.0, 2.4 and 1.6 ps at typical, slow and fast, judged by the project row `pump_wander`.

## The varactor's single C-V step left the window uneven

One PMOS varactor pair, its well biased at 0.82 vdd, has one C-V step, and at fast that step sat near the top of the window. The `vco` bench slope of code 5 ran from 153 to 647 MHz/V at fast, and code 0 reached 819 MHz/V, over the 800 MHz/V bound. The model's fallback margin at fast (39.5°) came from the flat bottom and the fallback bandwidth at typical (0.623 MHz) from the steep lock point. A filter-only resize in the model had not recovered them (above). Splitting the varactor into sections on staggered bias taps was tried in hand-run `vco` decks at fast first (code 5's slopes in MHz/V):

| Taps (share of vdd) | Code 5 at fast | Note |
|---|---|---|
| 0.92, 0.82, 0.72 | 184 to 561 | |
| 0.90, 0.74 | 180 to 569 | |
| 0.88, 0.78, 0.68 | 218 to 546 | |
| 0.82, 0.66, 0.50 | 357 to 484 | slow fell to 185 to 222 at the top of the window |
| 0.84, 0.70, 0.56 | 321 to 509 | |
| 0.84, 0.70, 0.56 with XCF 16.9u | 298 to 514 | slow codes 0 to 2 at 279 to 454 |

The steps move by about 0.1 V between slow and fast, so they must be spread wider than the window. The varactor is now four sections a side on taps at 0.96, 0.80, 0.64 and 0.48 vdd, with a larger top section. The codes near 3.5 GHz then tune at 371 to 493 MHz/V at fast, 376 to 483 at typical and 293 to 514 at slow, and the largest slope over every code is 625 MHz/V at fast (`vco` bench, schematic).

The first four-section version drifted 0.73 MHz between the two halves of the model bench's tuning read at slow (code 0, 0.30 V), over its 0.70 MHz check, because the taps carry the varactors' rectified current at start-up. Section resistors 1.5 times longer gave 0.85 MHz and half as long 0.61 MHz. A divider four times stiffer (about 228 µA, 0.2 mW more) with section resistors of 15 and 20 kΩ gives 0.48 MHz. The varactor bias pole is then 8.2, 10.3 and 8.5 ns at typical, slow and fast against 10.4, 11.5 and 11.3 ns before.

## A coarser step for the CPU budget

The agreement runs are the largest share of CI's CPU. At 20 steps a cycle instead of 30 the adaptive run at typical took 14.4 CPU-minutes on a quiet machine and read 24.1% against 28.8% (loaded CI run at 30 steps), so its whole-loop part cost about three quarters as much, and the agreement benches now use 20 steps. The lock bench at 20 steps took 68.3 CPU-minutes against 73.7 at 30 (same circuits, lock rows met at 9.5 ppm and 2.8 ps), because trap's error control and not the step limit sets most of its steps there, so it stays at 30. The model bench's tuning copies now settle for 40 ns instead of 60, which moved every frequency at fast by less than 0.2 MHz and no model figure by more than 0.02°.

## The spur bench started away from its balance

The spur bench started the closed loop at the target delay using the delay-to-lag offset of one open-loop run. That offset varies by several picoseconds with the time grid (62, 58 and 54 ps at three lags in one typical sample), so a sample could begin 7 ps from its balance and need tens of cycles to settle. The balance is now found in one open-loop run whose fb edges sweep through it, with the lag interpolated together with the delay, and the loop starts within about 2 ps of its final offset.

## A coarser step scattered the vco bench's fast gain

With a 10 ps step and trap's default trtol, trap shortened about 5% of the steps near mid-window. The tan correction, which assumes a fixed step, then read up to 1.7 MHz high, and the four-period fast gain scattered by up to 150 MHz/V (632 MHz/V at code 1, 0.705 V, against 479 at 5 ps). The `vco` and `drift` decks now set `trtol=50`, which keeps the step fixed, and agree with a 5 ps run within 0.8 MHz.

## CI ran past its two hours

The CI check of d9811d4 on a clean clone took 129 minutes, so CI, which stops at 120, did not finish. The lock bench alone took 98.5 CPU-minutes and started 27 minutes in, after the `vco`, `pfdcp` and `model` runs that come before it in the specification's order. The lock decks are the only loop runs with XSPICE devices (the MASH's `d_cosim` and its bridges), and with any of them ngspice cuts the truncation-error tolerance `trtol` from 7 to 1 for the whole circuit. The lock run therefore cost 3470 s of CPU per simulated microsecond against 1490 s for an agreement run (at 30 against 20 steps a cycle), and 20 steps a cycle instead of 30 had saved only 7%, because error control and not the step limit set most steps. The lock and divider decks now set `xtrtol=7`, which keeps the default. On a 200 ns piece of the lock deck the CPU fell from 733 s to 418 s at 30 steps a cycle, and to 319 s at 20. The lock bench now takes 20 steps a cycle, and the divider bench a 20 ps step, which was checked by its counts at three corners and not against a finer step. In the CI check of 3b80025 the lock run took 39.0 CPU-minutes and read 4.31 ppm, 1.27 ps and 1354 ps, and CI took 63 minutes and 221.6 core-minutes.

## Static pins from DC sources changed the agreement runs' start

To save the 32 transistors of the kit buffers that hold bank, sel, en, cal and fallback at fixed levels, the loop benches were tried with DC sources on those pins. The lock run still met its rows (3.65 ppm, 0.99 ps, 42.7 CPU-minutes), but the agreement runs at typical started the step 232 ps and 2000 ppm from lock instead of 40 ps and 1600 ppm, and the compared difference rose from 17.8 to 32.1% (adaptive) and from 8.7 to 13.8% (fallback). The start-up transient, not the pins' levels, sets the state at the step, so the benches keep the kit buffers.

## The tuning copies at 20 steps a cycle

The model bench's oscillator copies were tried at 20 steps a cycle instead of 30. At fast the copy of code 0 at 0.48 V still drifted by 0.98 MHz between the two halves of its read window, over the 0.70 MHz check, and at typical the DC gain of code 3 read 427 against 412 MHz/V, which moved the fallback bandwidth from 0.570 to 0.588 MHz against its 0.6 MHz limit. The copies stay at 30 steps a cycle.

## The agreement runs from a settled start

The agreement runs spend their first 200 ns before the step, 40% of each run, so a start nearer to lock was tried. Three causes of the slow start were found in hand runs at typical. The detector sets DN on the first fb edge, 7 to 10 ns after power-up, and holds it until the first reference edge at 31 to 33 ns, which pulls ctrl down by 110 to 150 mV and, through Δθ, raises V_B by 40 to 50 mV even in fallback. With `uic` the coils start without current and the capacitors' inner nodes at 0, so ctrl jumps by about 40 mV within 2 ns. Presetting every node, the capacitors' inner nodes included, from an operating-point deck of the oscillator, buffer, divide-by-2, pump and controller and running without `uic` kept ctrl within 6 mV of its preset, and the whole loop's operating point then converged at all three corners (at fast only with source stepping).

With that start, the first reference edge 150 ps ahead of the first fb edge after 4 ns and the step on reference edge 8, the six runs cost 20 to 29 core-minutes less. The fallback runs agreed within 4.8, 5.3 and 2.2% at typical, slow and fast (8.7, 6.2 and 2.5% before), but the adaptive runs read 15.9, 10.6 and 23.9%, over the 20% row at fast. In the runs of d9811d4 the messy start had already lifted V_B 33, 9 and 128 mV above its floor by the step, with `wide` asserted, so the adaptive comparison began with the controller charged. From the floor, the transistor loop closes faster than the model between cycles 6 and 25 at fast (−610 against −728 ps at cycle 9). The controller's clamp comparator reacts late, so under a sustained 1 ns error V_B runs on to 0.442, 0.448 and 0.417 V against DC cut-offs of 0.402, 0.422 and 0.377 V (`model` bench's control run), and the model stops V_B at the cut-off. The bench kept its old start until the clamp was mended (below, "The clamp comparator acted cycles late"), and the agreement runs now start in lock.

## The tuning copies read by a fit

The model bench ran 32 oscillator copies a corner for 70 ns each and read the mean frequency over the last 30 ns, about half of its CPU. The copies' frequency relaxes after start-up with a time constant of 9 to 18 ns, as the varactor bias settles, so they now run for 36 ns and the frequency they settle to is fitted over the cycles from 8 ns on (`settled_frequency` in `kentri/blocks.py`). On the 152 copies of the model and agreement runs of the CI check of d9811d4 the fit read −0.19 to +0.69 MHz from the mean of the last 10 ns of those 70 ns runs. The model bench then took 6.5, 5.4 and 6.4 CPU-minutes at typical, slow and fast against 10.2, 9.9 and 10.5, and every model row moved by at most 0.3% (the fallback margin at typical from 59.35 to 59.33°). The agreement runs tried the same read and their adaptive figure at typical moved from 17.8 to 21.1%, over its 20% row, with fallback at 8.8 and 6.9% and adaptive at slow at 14.1% (fast did not finish in time). A preset curve moved by less than 1 MHz is enough to change the adaptive start, so the agreement runs kept the mean over 40 to 70 ns. Since they start in lock they correct ctrl from the loop's own frequency instead.

## The floor follower could not sink the pin's charge

Fallback pins V_B by switching C_BW onto vfloor. The floor's source follower could only source current, so the dumped charge lifted vfloor by 107 to 157 mV, the comparators referenced to it dropped `wide` at once, and V_B took 219 to 494 ns to reach its floor (controller block runs at fast and slow). vfloor is now held on 9.6 pF by a flipped voltage follower that sinks the charge while the replica loop still sets its level, with 0.3 pF on the replica's drain against ringing and XPOF widened from 2.8 to 2.9 µm to keep the floor current within 0.1% at typical. With the pin switch as it was, the pin then settled in 15 to 41 ns, but vfloor still moved 12.6 to 13.1 mV against 10 mV (`benches/blocks/floor.sp` at three corners), because for about a nanosecond only the capacitor holds vfloor against the pin pair's 0.9 kΩ. A series resistance in the pin path traded settling against the shift without margin on both (1.1 kΩ more gave 90 ns and 8.6 mV at slow).

The pin switch's gate now rises through about 6 ns of RC (57 kΩ of rppd and 0.1 pF), so the dump current ramps up while the follower takes over.

## The agreement runs started in lock

The agreement runs now start the whole loop from its operating point instead of a power-up, and apply the 1 ns step once the loop is within 20 ppm. Four things had to be found on the way (hand runs and bench runs at typical and fast). With only ctrl, the filter plates, V_B, the bias and the varactor wells held by `.ic`, gmin and source stepping failed at typical and ngspice fell back on its transient ramp, which drops every `.ic`, so the start now holds every node of a block operating-point deck of the bias, oscillator, buffer, divide-by-2, pump, controller and filter, and a run whose log shows the ramp fails. From the operating point the varactors' rectified charge lifted ctrl 6.4 to 8.4 mV above C1 within the first 9 ns, which drained into C1 and cost about 20 ps of phase, so C2 now starts that far below C1, as read from a 16 ns start run. The kit buffer on the reference delays it by 54 ps, which a small deck now measures, so the reference edges land on the fb edges. A first attempt placed the reference at the phase where the filter's charge balances, estimated from C1's drift, and read 273 ppm, because the drift of a short run is mostly C2's charge settling into C1.

The open-loop oscillator copies miss the in-loop tuning: from the operating-point start the loop ran faster than the copies at the same ctrl, by 5.7 mV of ctrl at typical and 10 mV at fast (600 to 1100 ppm). The bench therefore corrects ctrl from the loop's own frequency in short runs of the same start, at most three, and fails when none is within 20 ppm. In the first full runs the start error was read from sampled errors whose last cycle already held the step, so the model started 1.6% off and the runs printed 155 and 162%. The error is now read from the fb edges alone.

## The clamp comparator acted cycles late

Under a sustained 1 ns error each Δθ pulse added 20 to 30 mV to V_B, and the clamp comparator (one pump finger at a few µA against 25 floor units) slewed its node so slowly that it stopped the charge cycles late. V_B ran 38.8, 23.8 and 38.1 mV past the DC level at typical, slow and fast (block deck `benches/blocks/clamp.sp` on a 0.5 mV sweep). Once the model took its clamp from that peak, `bandwidth_adaptive` read 2.056 and 2.017 MHz at typical and fast, over its 2 MHz row. Lowering the comparator's level to 22 units did not help, because at fast the peak stayed at 0.417 V and the overshoot grew to 49 mV.

The attempts on the way:
- A voltage comparator against a replica finger at five floor units was slow, and its kickback moved the reference by 14 mV.
- Four sense fingers read by a transimpedance stage and a gain-of-5 stage brought the overshoot to about 7 mV with a tapering copy of the floor current as the charge, switched by NMOS into vb with a dump path. The dump node sat above vb, so every pulse added a fixed charge and the model bench read a blanking of −118 to −135 ps. Holding the dump at vb with a follower and interlocking the switches fixed the blanking (69, 132 and 38 ps) and gave 4.9, 3.5 and 7.4 mV, but the steered source ran 193 µA all the time, V_B took 185 ns to reach the clamp at slow, and the adaptive relock at slow read 1.79 µs.
- PMOS switches at the low vb node had too little gate drive. They starved the charge, the blanking read 231 to 357 ps and the adaptive relock at slow went to 3.03 µs.
- An NMOS source follower in the charge path, with its gate a replica Vgs above the clamp level, tapered the charge well (2.8 to 7.6 mV at fast), but its drain and source nodes dumped 25 to 100 fC into vb at the end of every pulse, and at slow its gate had to sit at 1.02 to 1.06 V on a 1.14 V supply.

The circuit kept is the plain one. The PMOS switch from vdd and a rppd (now 2.9 kΩ, 237 to 348 µA at the floor) still charge C_BW, so each pulse carries the current that the DC sweep reads. The fast comparator's output `below` gates Δθ directly as the input nearest the output of a four-input NAND, so the cut acts within a pulse. The model bench reads 3.2, −2.4 and 3.5 mV at typical, slow and fast, V_B reaches 10 mV below the clamp in 57, 137 and 33 ns, and the blanking reads 85, 184 and 45 ps. The comparator's self-biased inverters draw about 75 µA. At fast the cut still needs about 0.6 ns, so with pulses of 0.9 to 1.1 ns instead of 1 ns the step past the clamp reads up to 12.9 mV. That margin is listed in `signoff/pending`.

The model bench reads the DC level on a 1 mV sweep instead of 5 mV, because interpolating a sharp cut-off inside a 5 mV step read it up to 3 mV low. Its pin run took the exact maximum of V_B as the time of the peak, which on a clamp that holds V_B flat can fall anywhere on the plateau, after the pin. V_B now counts as at its peak from the first time it comes within 0.5 mV of it.

A try that passed used to be run a second time as the full run, which cost about 22 CPU-minutes a run at typical. Every try is now a full-length deck whose `.control` block pauses once fb edge 12 has passed, measures the fb edges, and goes on only within 19 ppm, because ngspice's `meas` and the bench's own crossings differ by up to 0.5 ppm and a try that goes on wrongly costs a whole run. The bench's own 20 ppm check on the full run still decides. The first reference edge must sit on the fb edge to a fraction of a picosecond, because each picosecond there moves the error over the eight judged cycles by about 5 ppm. Two other ways were tried and dropped. Keeping the first try's varactor wells for every later try made the error jump with ctrl (+6.5 ppm for +0.21 mV, then −221 ppm for −2.2 mV), and an extra oscillator copy at the curve's estimate left the second try further off. From the six runs at commit 263b311 the preset needs two tries at fast and three at typical and slow, and a run cost 15.7 to 17.3 CPU-minutes with seven runs on the machine at once.

## The settling run stayed wide for reasons of the bench

The first `settle` runs never let `wide` fall within 12 µs. At slow the oscillator's divided edge lay 90 to 165 ps ahead of the reference source's edge, outside the ±80 ps of breakpoints then placed around the reference, so it fell inside steps of about 0.9 ns. The detector saw DN pulses of about 1 ns, Δθ fired beyond its blanking, and the clamp held V_B at 0.42 V. At typical, with the rising edge guarded but the falling edge guarded only ±75 ps, an 0.8 ns step across fb's falling edge set DN once every 108 cycles for 4.8 ns, and the loop sat in a limit cycle swinging from −100 to +200 ps. The bench now guards from 175 ps before to 100 ps after each reference edge every 25 ps and around fb's falling edge every 50 ps, and refuses its figures if a judged rising fb edge fell in a step over 12.5 ps or a falling one in a step over 25 ps. `wide` then falls at 1.51 to 1.98 µs and V_B reaches its floor at 6.0 to 10.4 µs over the corners, so finding S3 does not occur with the pump as built.

## The in-lock start drifts more than 2 ps with zero offset

The `inlock` bench's zero-offset run drifts 3.39, 1.73 and 4.62 ps over its ten cycles at typical, slow and fast, against the 2 ps of the review's test for P3. In the first eight cycles after the start the varactor bias settles, which carries fb about 13 ps early. The frequency before the offset then reads within 20 ppm, but the adaptive loop, with V_B on its floor, is still taking that phase back (a 60-cycle run at fast settles near 2.5 ps early after about 45 cycles). The paired runs cancel this drift, and the locked rows are read on half their difference.

One attempt was made to start in phase: each try began from the previous try's dumped state, with the reference placed ahead by the offset read at its end, and went on only when the frequency was within 20 ppm and the phase had bent by less than 0.3 ps over the last cycles. In eight tries at each corner no start met both at once, and hand runs at typical with the best start still drifted by −0.5 to 2.6 ps over the ten cycles. The change was reverted; the item stays open in the pending list.

## The model bench read C_BW high at fast, hot and low supply

The bench fitted V_B's decay towards vfloor, but at ff and 125 °C the controller's charge switch leaks about 57 nA into V_B and holds its rest level 10.7 mV higher. τ therefore read 2.66 µs and C_BW 14.2 pF, each Δθ step seemed to carry more charge than the DC current can, and the blanking came out at −21 ps, which stopped the bench. The decay is now fitted towards the rest level, the V_B at which the controller with Δθ low draws no current in the V_B sweep (0.192 V there). That gives C_BW 13.22 pF and a blanking of 37.5 ps, and no model row moved at typical, slow or fast.

## The tuning read refused rail settlings at ff with wcs passives

At code 0 at 0 V and at 1.26 V, and at code 7 at 0 V, the varactors sit at the end of their range and the copies settle with a τ of 29.8 to 35.1 ns, longer than the 28 ns fit window. The fit refused them although their residuals were only 0.09 to 0.16 MHz. The fitted final is now kept for a τ of up to two windows, under the existing bound on the change left. A slower settling is read as the mean of its last 12 ns only when the fitted final lies within 2e-4 of that mean, and is refused otherwise. The late mean alone was tried on the same runs and put the rail points 1.4 to 2.4 MHz off the rest of the curve.

## The charge switch leaked into C_BW at hot

With Δθ idle, the charge PMOS (6 µm by 0.13 µm from vdd) still leaks into V_B through the 2.9 kΩ charge resistor. An operating point of the controller with the bias block and the pump's vb gate, at ff and 125 °C, reads 56.6 nA through it and V_B 10.7 mV above vfloor at 1.14 V (11.7 mV at 1.26 V), against 0.03 mV at typical. In adaptive mode the pump then rests above its floor current, and `settle` at ff, 125 °C and 1.14 V ran out of its 2500 cycles before V_B came within 10 mV of vfloor. The cut is a T-switch: the switch next to V_B is off while the node behind it is held at vfloor, so it sees no voltage and the leak goes to vfloor. Three arrangements were tried, each with the `model` bench (and hand runs of its detector and controller decks).

A PMOS T with both devices on dthetab (8 µm each, the holder a 0.5 µm NMOS on dthetab, the resistor shortened to 2.6 kΩ for the same charge current) left V_B 0.23 and 0.26 mV above vfloor at ff and 125 °C, but dthetab then carries 2.7 times the gate, and its four-high NMOS stack pulls it down more slowly. The blanking at fast read 106 ps instead of 45. With that stack doubled in width to win the speed back, the larger gates slowed error and errord instead, and at slow the bench stopped ("the blanking reads 119 to 520 ps over the leads"), because in the 600 ps pulses two PMOS in series at partial gate drive hardly charge.

The second try turned the vdd-side PMOS (12 µm) and the holder on from an inverter of error, which comes before Δθ, and left a 6 µm PMOS on dthetab to time the pulse. Every `model` row was met at slow and fast, but the blanking at slow grew from 186 to 254 ps, the adaptive relock at slow from 1.736 to 1.776 µs and the step past the clamp at fast from 3.5 to 5.5 mV, since the inverter loads error and the timing PMOS still works through a second one. The mirrored order (timing PMOS at vdd, the second PMOS on the error inverter) cut the step of a 600 ps lead at slow from 5.7 to 1.1 mV, since error glitches at the detector's reset and the inverter follows it.

The circuit kept has the timing PMOS from vdd as before, the charge resistor (2.7 kΩ), and a 10 µm NMOS next to V_B, driven by an inverter from dthetab. An NMOS has about 0.7 V of gate drive at V_B near the clamp where a PMOS has almost none. A tee holder of 0.5 µm by 0.13 µm on dthetab turned on while the NMOS was still on after each cut, so at slow V_B wobbled by 1.6 mV on the clamp and the bench stopped ("V_B peaks at 261 ns, after fallback pins it at 200 ns"). The holder is now 0.3 µm by 1 µm, which sinks the leak but takes little of a pulse. The blanking chain's trim capacitor went from 4 to 1 fF to win back the inverter's delay.

With the T-switch the operating point reads V_B 0.06 and 0.07 mV above vfloor at ff and 125 °C with 1.14 and 1.26 V, and −0.007 mV at typical. The charge current at the floor is 294, 243 and 361 µA at typical, slow and fast (284, 237 and 348 µA before), and V_B reaches 10 mV below the clamp in 65, 145 and 33 ns under a sustained 1 ns error (57, 137 and 33 ns before). The NMOS's channel charge leaves V_B about 6 fC short at every turn-off, so the `model` bench's blanking reads 126, 208 and 77 ps against 85, 186 and 45 ps before, and V_B stops on the clamp 8.1 mV below its DC level at slow (2.4 mV below before). No row moved past its limit. `settle` at ff, 125 °C and 1.14 V now reaches the floor at 7.27 µs, in 942 cycles.

## vfloor moved 11 mV under a pin at fast, hot and high supply

At ff, 125 °C and 1.26 V a pin from the clamp lifted vfloor 11.2 mV (9.3 mV at 1.14 V), against the 10 mV of `floor_hold`. The pin's current ramps up to about 170 µA within 4 ns, and the flipped follower answers it through fsink. At hot its devices run in weak inversion, where 55 µA give the least gain, so vfloor rises until fsink has lifted the sink device. Hand runs of the bench's pin deck at that crossing, with the old charge switch:

| Change | vfloor's excursion (mV) |
|---|---|
| none | 11.2 |
| sink device XNFS 1.5 times wider | 14.3 |
| XNFS 0.3 µm long | 14.9 |
| follower XNFF 0.5 µm long | 12.8 |
| pin gate capacitor 0.15 pF | 8.7 |
| follower current 1.5 times | 8.8 |
| follower current twice | 7.6 |
| follower current twice, pin gate capacitor 0.12 pF | 6.7 |

A larger sink gate only loads fsink. The follower now runs about 100 µA (XPFS 24 µm), which adds about 50 µA to the bias block, and the pin's gate capacitor is 0.12 pF. The larger follower current raises fdrain, which lowered the floor current by about 2%, so XPOF went from 2.9 to 2.95 µm and the pump's floor is within 0.8% of its earlier value at the three corners. The `model` bench reads `floor_hold` 6.6 mV at ff, 125 °C and 1.26 V (5.2 mV at 1.14 V) and `pin_settle` 28.1 ns there, and 60.6 ns at slow against 57.0 ns before.
## The loop benches ran codes that the chip would not choose

The `settle`, `inlock` and agreement benches took the code whose ctrl for 3.5 GHz lay nearest the window centre, and `lock` fixed code 3, while the logic keeps the nearer of the two codes that bracket 1024 fb counts at vmid. At typical that put the first three on code 2 where the logic keeps code 3, and at slow on code 1 where it keeps code 2. Every loop bench now takes its code from `bank_code` in `model/tuning.py`, on oscillator copies held at the vmid of its own bias run and read as the `model` bench reads its copies. The walk starts at code 3 and stops once it holds the bracketing pair, so a corner costs two or three copies besides the chosen code's curve. The counts of the runs of this change (`signoff sim`, schematic) are these.

| Corner | vmid (V) | fb counts over 1024 reference cycles | Code kept |
|---|---|---|---|
| typical | 0.5743 | code 2 1035.6, code 3 1014.7 | 3 |
| slow | 0.6127 | code 1 1036.0, code 2 1012.9, code 3 992.2 | 2 |
| fast | 0.5331 | code 3 1035.4, code 4 1015.3 | 4 |
| `slow_cold` | 0.6028 | code 1 1044.2, code 2 1020.0, code 3 998.7 | 2 |
| `fast_hot_low` | 0.5285 | code 3 1036.9, code 4 1017.4 | 4 |

The `model` bench's curves, interpolated between 0.48 and 0.66 V, count 1035.1 and 1014.4 at typical and 1035.6 and 1012.6 at slow, so the reads at vmid itself keep the same codes.

On code 3 at typical the agreement benches' ctrl step (0.656 to 0.696 V) failed its fit at the loop's 20 steps a cycle, because single cycles scattered by 1.4 MHz rms against the 4.4 MHz that the varactor bias adds after the jump. The step is now read at the `model` bench's 30 steps a cycle, where it gives a fast-gain ratio of 0.723 and a τ of 7.2 ns. The agreement figures below therefore moved with both the code and this read.

## The in-lock start stopped at the crossings

At the fast corner, 125 °C and 1.26 V, the first try of the in-lock start ran slow enough that fb edge 12 came after the control block's pause, which sat 0.1 ns before the moved reference edge. ngspice's `meas` then found no edge and the bench stopped instead of taking another try. The pause now comes half a period after reference edge 11, and the run goes on to fb's next fall and rise, so it always stops just after fb edge 12, however far the try is off. At slow and −40 °C the open-loop copy of code 2 at 0.66 V still drifted by 1.18 MHz in its read window, over the 0.70 MHz check, and that stopped the bench before its first try. The tries correct ctrl from the loop's own frequency, so that curve only seeds them, and its drift is now printed and kept. The agreement model takes the same curve and still refuses it.

With both mended, the start at `slow_cold` then lost its operating point. The divider chain after the divide-by-2 has no operating point of its own at ss and −40 °C (see "The whole divider chain has no DC solution at slow and −40 °C" above), gmin and source stepping failed, and ngspice fell back on a transient op, which drops every `.ic`. The start run now looks for that in its log, and where it finds it, holds the chain in the state that a 5 ns run of the chain alone reaches from zero with its inputs held 0.1 V apart. The loop's operating point then converged by dynamic gmin stepping in about 3 s. At the three sign-off corners the start converges without it, and nothing changes there.

The `inlock` runs at the two crossings then met every row, on code 2 at `slow_cold` and code 4 at `fast_hot_low`.

| Figure | `slow_cold` | `fast_hot_low` |
|---|---|---|
| Tries, and the frequency error of each (ppm) | 5: −22.7, +223.7, +105.9, −117.7, +11.3 | 3: +453.9, +46.6, −9.0 |
| `lock_count` | 0 | 0 |
| `lock_correction` (%) | 16.11 | 19.65 |
| `lock_correction_start` (ps) | 200.05 | 199.94 |
| Zero-offset drift over ten cycles (ps) | 1.33 | 3.94 |
| CPU minutes | 11.3 | 10.7 |

At `slow_cold` the start needed five of its six tries. Each try starts the varactor wells from the previous try's means, so there the same preset gave frequency errors up to 130 ppm apart, and the secant between tries overshot twice.

## The MASH kept dithering after spread was cleared

The `logic` bench's case `spread_toggle_step` set spread_on in lock at 14.0, cleared it 4000 cycles later and then stepped the oscillator by 17.5 MHz. After spread_on was cleared, sel still read 3 and then 1 about every 21 fb cycles (48 of 512 fb edges over two windows), and V_B stayed 132 mV above its floor 40 µs after the step, so the output never held 20 ppm. The cause was the MASH's first accumulator, which still held 806828 from the triangle. With a fraction of 0 it no longer moves, but the second accumulator adds it every cycle and carries every 2^24 / 806828 cycles, and each carry moves fb by 571 ps and back, past the Δθ blanking. The MASH is now enabled only with spread on or a fraction other than 0, so an integer word clears its accumulators and the divider runs at N alone. The case then passes with all 22 others (`signoff sim` of the `logic` bench at typical).

## The lock run still rang at 1.5 µs on the T-switch

With the T-switch in the controller's charge path, the `lock` run at typical read 27.8 ppm and 7.0 ps over its last 32 cycles at 1.5 µs, against 12.6 ppm and 3.3 ps on the single charge switch. Both runs follow the same path, but the T-switch's NMOS leaves about 6 fC of each Δθ pulse out of C_BW, so the blanking is 40 ps longer at typical and the loop's overshoot decays more slowly. Read over windows ending every 50 ns, the error passes 7 ppm at 1.40 µs and rises again to 28 to 30 ppm up to 1.65 µs, and `wide` falls near 1.9 µs. The run now stops at 2.0 µs, where it reads 5.9 ppm and 3.8 ps (20.2 CPU-minutes against 14.6), which the plan's 2.2 µs allowed from the start.

## The phase-domain benches drove fb through a kit buffer

The phase-domain oscillator of the `pfdcp` and `settle` benches drove fb through a kit buf_1 into the 20 fF wire. Its edge rose in 216 ps (10 to 90%) at slow against 39 ps for refclk, and the detector answers a slow fb edge later than the reference's, so the samples read fb further ahead than the pump's own offset. In the chip fb comes from the modulus counter's 2u/1u output stage, which is now a subcircuit of its own (`fb_driver`) that the counter and the phase-domain model both instantiate. The model's divided edge stands in for the counter's q2 and falls in the time q2 takes in the divider chain at the corner (85, 119 and 64 ps at typical, slow and fast, from `scripts/counter_edges.py` with fb loaded by the 20 fF wire). fb carries the detector, the 20 fF wire and a kit buffer for the logic's clock input, as in the lock bench.

The stage's own edge turned out nearly as slow as the kit buffer's. In the chain fb rises in 134, 198 and 89 ps at typical, slow and fast, and in the `pfdcp` bench in 123, 183 and 80 ps, against 29, 40 and 21 ps for refclk. Without mismatch the bench now reads fb 11.0, 23.1 and 4.0 ps early, against 21.0, 37.5 and 9.5 ps with the kit buffer and 13.5, 14.6 and 14.3 ps in the pump's block bench. The ten mismatch samples a corner read 23.3 ps early to 0.2 ps late at typical, 35.3 to 6.9 ps early at slow and 13.5 ps early to 3.4 ps late at fast, which puts them between 12.3 ps ahead of the figure without mismatch and 16.3 ps behind it. The spur stays at −80.2 dBc or below and every sample wanders at most 2.36 ps (`signoff sim` of `pfdcp` at each corner, schematic). A hand run at slow before this change had read −24.5 to +4.7 ps with the divider's stage driving fb, but its q2 edge and loads are not known, and with the chain's edge and the chip's loads the slow samples stay 7 to 35 ps early.

With fb on the counter's driver, every falling edge of the typical `settle` run fell in a 25.6 ps step, over the 25 ps that the bench allows, because the 50 ps grid of the falling guard put the edge midway between two breakpoints. The falling guard's breakpoints are now 40 ps apart. With it `settle` meets its rows at typical, slow and fast with 0.27, 0.10 and 1.54 ppm, 0.07, 0.02 and 0.39 ps of wander and 1422, 1399 and 1438 ps at the start, and fb settles 10.2, 27.8 and 5.0 ps ahead of the reference, against 21.8, 39.6 and 9.2 ps with the kit buffer in the CI check of 85e2bff.

## The divider chain failed with ss transistors and bcs resistors

At `slow_bcs` the divide-by-2 swung only 0.35 V at 3.5 GHz from its 1 kΩ loads, so the preamplifier's high phase narrowed and the prescaler dropped clocks. The chain failed from 4.2 GHz with the estimated wire loads and from 3.9 GHz with twice those loads, while the oscillator reaches 3.989 GHz there. The divide-by-2's bias diode is now a third of a clock device instead of half, so each clock device carries three times the bias current, and its sense and latch pairs grew by half (three fingers). The clock devices and loads stayed as they were, so the tank sees the same load (the `vco` bench at typical read 3.833 GHz at the top against 3.831). The swing at `slow_bcs` rose to 0.58 V. With the swing mended the prescaler became the limit (it divided by 5 in every cycle from 4.5 GHz with doubled loads), and the preamplifier's high phase fell to 37% at 4.8 GHz. The prescaler's widths were doubled, the preamplifier's first inverter got an NMOS wider than its PMOS and its driver grew by half. The chain now divides up to the frontend bench's top of 4.8 GHz at every corner and at `slow_bcs`, and to 4.7 GHz at the slow corner with doubled wire loads (hand runs of the bench on the schematic). The three blocks draw 1.8, 0.38 and 0.15 mW at typical at 3.5 GHz.

## The prescaler divided by 4 with mode high

At ff, 125 °C and 1.26 V the divider bench miscounted one period in 42, and in the whole loop the chain gave 24 cycles for N = 14. The prescaler alone, with mode held high, divided by 4 from 1.5 GHz at that corner (and from 0.5 GHz at typical with an ideal clock). The clocked PMOS sat at the supply end of each input stack, so when q3 fell just after the clock edge, the stack's inner charge spilled onto x1 and lifted it to 0.57 V, and over a long high phase the next stage took a 1. The clocked PMOS now sits next to x in all three flops. The prescaler then divides by 5 at 0.5, 1.5 and 2.4 GHz, the chain counts right from 2.5 to 5.4 GHz at that crossing, and `inlock` there reads a count of 0 and 18.3% correction (hand runs and one `signoff sim`, schematic). The modulus counter has the same stack order but counted right at that crossing at N = 13, 15 and 16, so it was left as it is.

## The preamplifier bench drove the old divide-by-2's swing

The preamplifier's own bench was first written for a 0.33 V drive, the swing of the divide-by-2 before its current was raised. At that drive the resized preamplifier reads a duty of 24.9% at typical and 29.0% at fast on the schematic, and at slow its output peaks at 0.67 V. The divide-by-2 as now sized keeps its swing above 0.5 V with ss transistors and bcs resistors, so the bench drives 0.5 V, where the extracted preamplifier reads about 46.5% at every corner. A divide-by-2 that swings much less than 0.5 V would again leave the prescaler short of clock.

## Magic drew the rppd loads without their extraction block

Magic writes rppd without the EXTBlock layer, and the kit's rule that should derive it drew nothing, so the resistors were not extracted and LVS lost them. The divide-by-2's script sets the flat cell's `MASKHINTS_EXTBLOCK` property over each resistor body, with the coordinates in microns as separate values (given as one quoted string, the value was lost and Magic wrote a meaningless box).

## The generator's own vias got in the way of the wiring

The kit's MOS generator puts via1 and metal2 over every contact stripe unless it is told otherwise, and on a single-finger device `conn_gates` draws a metal2 bar from stripe to stripe. Both blocked the rows' gate connections and broke metal2 spacing, and the bar added coupling. The preamplifier and prescaler now turn the source and drain vias off, join gates only on multi-finger devices, and put the NMOS gates on a 1.02 µm grid with the PMOS gates half a step off it, so gate risers from the two rows never meet. Long parallel metal3 tracks put 2.6 fF from q3 and 2.0 fF from q2 onto the prescaler's clock, and with the tracks reordered and one kept empty beside it the clock carries about 10 fF in all.

## Integer arithmetic moved the divide-by-2's loads

The divide-by-2's script centred each load resistor with `(a + b) / 2` on whole-micron box values, which Tcl rounds down, so the loads sat half a width off their wires. LVS still matched, and only a via-enclosure DRC error showed it. The script now divides by 2.0.

## The lock run read its start from the reference buffer's start state

With the extracted front end, the `lock` run at typical read `lock_typical_start` at 900.8 ps against its 1000 ps. The first reference edge still came 1354 ps after an fb edge, but the reference buffer settles from its start state through vdd/2 in the first picoseconds, and fb now rises 0.9 ns into the run from its own start state, so the read paired those two. A reference edge now counts only once the reference has been below a tenth of the supply, and the same run reads 1354.4 ps (`tests/test_measure.py` holds the case).

## The logic takes five times its planned power

The plan gave the logic about 1 mW. The `power` bench reads 5.246 mW from OpenSTA's `report_power` on the synthesised netlist at typical, with the activity of its own gate-level run to lock with spread on (CI checks of b06af34 and 2672ef7): 5.05 mW internal, 0.19 mW switching. All 673 flip-flops are clocked on every reference or fb cycle, with no clock gating. OpenSTA also adds the kit's unconditional clock-pin table to the conditional ones on each flip-flop, and a run outside the bench on a Liberty copy without the 91 unconditional tables read 2.54 mW. The IP still reads 15.38 mW against the 36 mW limit and the 25 mW stretch, because the analog blocks take 10.13 mW against about 14 mW planned. Not mended: clock gating of the registers that change only on a write, the search or the lock detector's window would bring the logic toward its plan, and is left for a later release.

## A stalled fb stepped the code

The review stopped fb for 5 µs in lock at typical. Loss of lock came 2.04 µs after the stop, as it should, but in acquisition the next window held no fb edge, and the sequencer took that as a slow oscillator and stepped from the searched code 3 to code 2, the farther of the two bracketing codes, where the loop relocked 17.6 µs after fb returned. The bank search had the same flaw and read a stopped count as a slow code. The lock detector now flags fb as stalled when its sampled count has not moved for 8 reference cycles. A stall holds acquisition on the same code and retries it once fb returns, a search trial that saw the flag is counted again, and only a stall of 8000 cycles (64 µs) sets calibration_failed. The `logic` case `fb_stall_relock` reads lock_lost 2.04 µs after the stop and relock 16.4 µs after fb returned, on code 2 throughout (the rule's code with today's block runs).

## calibration_done outlived a cleared enable

With enable cleared after lock and set again, status still read calibration_done through the new bias wait, cal wait and search, because the sequencer cleared locked and calibration_failed on the clear but not calibration_done. A host polling for it would have gone on before the search ran. Clearing enable now clears the same status bits as a restart (word_refused, which reports a refused write, stays until a restart), and the status read hides them from the write's own edge. The `logic` case `enable_cycle` checks every read from the clear until cal falls.

## settle stopped at slow and cold with a time step too small

At `slow_cold` (ss, 1.14 V, −40 °C) the review's `settle` run stopped at 57.5 ns with "Timestep too small" on the inner node of the static kit buffer that drives en. With `set ngdebug` ngspice shows a NaN in the Newton solution of the failing step, and every shorter retry ends in a NaN too. The buffer's node is only named because it is the first node of the deck that no source fixes. The bench's step guard covered fb's edges near lock only, and its largest step was 1 ns, so in the first dozen cycles, while fb runs 1 to 1.4 ns early, each divided edge of the phase-domain oscillator fell inside one step. Each failure sat on such a step (57.5, 81.5 and 97.5 ns in three runs), and a breakpoint that splits it lets the same run go on. The same steps also mistimed the detector's first pulses at typical. The 43 CPU-minutes were spent after the failure, because the control block's next `resume` started the analysis again from zero and ran to its end with no stop left. The bench now takes steps of at most 100 ps, below the slowest q2 edge, and a stage that stops short of both its condition and its limit ends the run. The rows move by less than 3% at typical and slow, the run costs 13 to 15% more CPU, and `slow_cold` reads 0.196 ppm, 0.178 ps and 1398.6 ps (one `signoff sim` run, schematic). The first run at `fast_hot_low` after the fix was judged a cycle short, because the bench read the floor crossing against vfloor as it drifted while the stop used vfloor at wide's fall, and the bench now reads it at the stop's level.

## The controller never widens at slow

In the review's whole-loop `lock` run at slow (ss, 1.14 V, 125 °C) UP led DN by 430 to 470 ps for a microsecond, V_B rose only to 0.32 V and then decayed, and `wide` never held. The start state is not the cause. From its own DC operating point the controller behaves the same, and no second operating point was found: while the bias is still off the comparator's self-biased stages rest at their trip point and hold Δθ off, and once the bias is up `below` sits at 1.11 V. At slow the controller ignores any lead shorter than about 550 ps (350 ps at typical and 250 ps at fast). The XOR's output rises 193 ps after UP because its pull-up waits for the NOR, the blanking chain adds 238 ps, and with a 450 ps lead `error` and `errord` overlap for 149 ps, in which the four-high 2 µm NAND stack pulls dthetab only to 0.76 V, so XPCH never turns on. The model bench reads the blanking from 600 ps and 1 ns leads by a straight-line fit and never saw this range. The `lock` run at slow on the present circuit, with the controller started from its operating point, ends at 97.03 ppm and 24.12 ps (one `signoff sim` run, schematic, 19.1 CPU-minutes), and the new block test `controller_start` shows the miss on its own.

The lock bench now starts the controller from its DC operating point (a deck of bias, pump and controller with fallback holding V_B on its floor gives an `.ic` for every inner node), as the chip powers up. The same run at typical reads 0.553 ppm, 3.87 ps and 1354.2 ps against 7.95 ppm, 4.86 ps and 1354 ps with the controller's nodes from 0 V, so the lock figure depends on where the controller starts while the loop still rings at 1.5 to 2 µs.

Attempts, none kept:

1. A two-inverter blanking chain, a 4 µm NAND stack and 2 µm XOR pull-ups. The dead zone fell to 165, 240 and 330 ps (fast, typical, slow) and the block test read 49, 89 and 169 ns, but the weak XOR pull-down stretched `error` about 190 ps past the phase error, so the model bench's blanking read −113 ps at typical and stopped.
2. A symmetric XOR, a faster chain and a 4 µm stack. The dead zone was about 200 ps at fast and 390 ps at slow, and at fast the phase margins, bandwidth, relock, pin and floor rows held, but `clamp_overshoot` read 12.49 mV against 10 mV, and at slow V_B was still rising (0.359 V) 400 ns after the error began.
3. Lower comparator gain (10 kΩ and 25 kΩ feedback, or 25 kΩ alone), and a lower gain with two inverters after it. The step past the clamp at fast fell to 0.35 mV with both resistors changed, but `below` no longer swung fully and Δθ stopped at slow. 25 kΩ alone read 9.1 mV at fast with an even slower rise at slow, and the buffered output 17.9 mV at fast.

4. The XOR replaced by one AOI22 gate from up, dn and complements made inside the controller, with the two-inverter blanking and the 4 µm stack (no port change). Charge at a 450 ps lead rose to 94, 126 and 160 fC a cycle (slow, typical, fast), the model rows held at typical and slow, but the block test read 233.1 ns at slow, the model bench at fast stopped on a blanking of 1 ps, and the step past the clamp at fast read 11.87 mV for a 1 ns error.
5. The same with 33 Ω between the charge node and V_B and the comparator sensing the charge side. The held error's DC clamp fell by the same drop, and the step past it read 12.64 mV.
6. The 2.7 kΩ charge resistor replaced by a current source of 26 to 32 floor units from its own reference, switched by XPCH. The block test met 200 ns at every corner (185.1, 96.8 and 56.6 ns with 32 units), but the source's drain sits at vdd between pulses and dumps its charge into C_BW at every turn-on, and the locally made complements stretch `error` by an inverter, so the model bench read a negative blanking at every corner, and the step past the clamp at fast read 13.0 mV at 0.9 and 1.1 ns.

The dead zone is made of gate delays, about twice as long at slow as at fast, and the step past the clamp at fast grows as the blanking shrinks, because the comparator cuts about 400 ps late there. A copy of the model's overshoot run on the present circuit reads 8.4, 5.2 and 12.5 mV at fast for errors of 0.9, 1.0 and 1.1 ns, so `clamp_overshoot` passes at its one error length only (see `clamp_pulse_margin`). At fast the comparator's `below` moves only about 0.2 V over 20 mV of V_B and lags it by several hundred picoseconds, so the last charge pulse runs to the end of the error. A mend needs a comparator whose output swings rail to rail within about 100 ps at fast, a charge current steered between V_B and a dummy node rather than switched off, and the detector's own complements (upb and dnb) for the XOR, which changes the controller's ports. It needs a clamp cut that acts within one charge pulse at fast, and then a blanking short enough that a 450 ps lead charges C_BW at slow. The `controller_start` row stays in `signoff/pending` with its figures.

## Trap glitches in the skew sweep at fast

Single cycles of the first skew sweep at fast read up to 2.5 fC off their neighbours, so some samples' zeros moved to +45 ps, while a run held at one of those skews agreed with the neighbours. `trtol=7` only moved the glitches to other cycles. The sweep now integrates with gear, whose largest second difference is 0.26 to 0.59 fC at every corner. Gear moves the typical zero by about 4 ps against trap and costs about 30% more CPU.

## The spread's fractional spurs miss by 35 dB in the model

With the measured tables in it, the model reads the worst fractional spur with spread on at −5.1, −4.3 and −6.6 dBc at typical, slow and fast, all at 244 kHz on fixed fractions near the integer, against −40 dBc. Over the whole triangle it reads about −40 dBc. The detector and pump's charge against skew is S-shaped: its gain within about 100 ps of zero is 46 to 54 µA against 29 µA over the table, and it bends 10 to 14 fC away from the line through zero at ±571 ps. The MASH moves fb by up to ±571 ps every cycle, so that bend folds its error into a slowly varying charge near the integer, which the loop turns into phase inside its band, and at 3.5 GHz 1 ps of peak phase modulation is already −39 dBc. Even a linear pump gives −35 dBc with the MASH 1-1 undithered. Model runs that are not built read −26 and −35 dBc with a constant DN bleed of 2.3 and 3.6 µA, which keeps the detector on one side of its bend, and −45 dBc with LSB dither and a linear pump, but dither alone does nothing against the measured bend. A mend probably needs both an offset that keeps the detector out of its bend (with the table measured out to about 1.6 ns) and a dithered or higher-order MASH. The fixed-fraction figure is a quasi-static bound, because the triangle moves the fraction by 587 LSB every cycle. The `spread_spur` row stays in `signoff/pending` with its figures.
