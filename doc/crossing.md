# Crossing runs

The locked corners tie each transistor corner to one temperature, one supply and one passive corner. The specification's ranges also allow the crossings between them, so each block's shortest bench is run once at four of them, outside CI, and the loop benches that stopped or came close to a limit at a crossing are run there too.

| Crossing | Transistors | Supply | Temperature | rppd, cap_cmim, HBT | How it is set |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | −40 °C | wcs | `--corner slow --at temp=-40` |
| `fast_hot_low` | ff | 1.14 V | 125 °C | bcs | `--corner fast --at temp=125 --at vdd=1.14` |
| `fast_hot_high` | ff | 1.26 V | 125 °C | bcs | `--corner fast --at temp=125 --at vdd=1.26` |
| `slow_bcs` | ss | 1.14 V | 125 °C | bcs | corner `slow_bcs` in `signoff/crossing/kentri.toml` |
| `fast_wcs` | ff | 1.26 V | −40 °C | wcs | corner `fast_wcs` in `signoff/crossing/kentri.toml` |

`make crossing` runs `vco`, `drift`, `divider`, `frontend`, `startup`, `pfdcp` (ten mismatch samples) and `model` at `slow_cold`, `fast_hot_low`, `slow_bcs` and `fast_wcs` with `signoff sim`, two runs at a time (`CROSSING_CORES`). At `slow_cold` and `fast_hot_low` it also runs `inlock` and `settle`, and at `fast_hot_high` only `model`, because the floor is weakest there, and `divider`, which misses there. Each crossing's runs go to `build/crossing/NAME/` and its printout to `build/crossing/NAME.log`. It exits non-zero when a bench fails or a row is missed. `lock` and the agreement benches are not run here. The block benches of a crossing took 27 to 39 CPU-minutes on the shared 8-core machine (`slow_cold` 38.9, `fast_hot_low` 36.2, `slow_bcs` 35.3, `fast_wcs` 26.8, the last one run at a time).

signoff takes extra corners from a configuration that includes the project's own, so `signoff/crossing/kentri.toml` holds only the two passive-crossed corners, each a locked corner with its resistor, capacitor and HBT corners swapped. It lives in a folder of its own because `make test` runs every `signoff/*.toml`.

## Results

The figures of every row at the four crossings are tabled in the README's section on crossing runs. Two rows miss, and the `model` bench stopped at two crossings before its reads were mended. Their causes follow.

The loop benches and the new crossing were each run once with `signoff sim` on the commit that added them (schematic). `inlock` met its rows at `slow_cold` and `fast_hot_low` (the failure notes give the figures, under "The in-lock start stopped at the crossings"), and `settle` was run at `fast_hot_low` on the T-switch, where V_B came within 10 mV of its floor at 7.27 µs (942 cycles) and `wide` fell at 1.44 µs, with 0.088 ppm, 0.023 ps and 1402 ps against the `lock_settle` rows (6.5 CPU-minutes). On the single charge switch the same run ended its 2500 cycles with V_B 10.8 mV above its floor. `settle` at `slow_cold` first stopped with a time step too small in its first 100 ns, which follows, and now meets its rows there. At `fast_hot_high` the `model` bench missed `floor_hold` on the single charge switch, and the divider chain miscounts, which follow.

## Misses

### Floor hold at fast, hot and high supply

At `fast_hot_high` the `model` bench reads `floor_hold` at 11.16 mV against 10 mV, while every other row is met (phase margins 54.4° and 56.8°, bandwidths 0.577 and 1.585 MHz, relock in 1.408 and 3.392 µs, spread depths 0.4979 and 0.4976%, `clamp_overshoot` 7.5 mV, `pin_settle` 26.3 ns, 2.9 CPU-minutes). V_B rests at 0.1938 V against a 0.1821 V floor there, 11.7 mV up, which is the leak into C_BW that grows with temperature. The same bench read 9.3 mV at `fast_hot_low`. With the T-switch in the charge path and the floor follower at about 100 µA, V_B rests 0.08 mV above the floor there and the bench reads `floor_hold` 6.6 mV at `fast_hot_high` and 5.2 mV at `fast_hot_low`, with every other row met, so this miss is closed.

### Divider chain at fast, hot and high supply

An `inlock` run at `fast_hot_high` found the whole loop's divider giving 24 output cycles in every fb period, with N = 14 on the select pins, so the in-lock start could not reach 3.5 GHz at any ctrl. Two 120 ns runs of the loop with the reference held low, one from the loop's operating point and one with the chain held in the state it reaches from zero, divided by 24 in all 16 and 15 periods. The `divider` bench at this corner (`--corner fast --at temp=125 --at vdd=1.26`) counted one of the 20 periods of its 3.5 GHz chain wrong and all 22 of its 3.8 GHz chain right. The in-lock start now stops at its first try with that count, where it used to walk ctrl out of the window for six tries.

We traced it to charge sharing in the prescaler's input stages. Each stage had its clocked PMOS at the supply end of its stack, so while the clock was high the stack's inner nodes, charged during the low phase, were held off x only by the data devices. In the first flop q3 falls just after the rising edge, which opened XP1C and shared the stack's charge onto x1. The prescaler alone, with an ideal 0.5 GHz clock and mode held high at typical, shows x1 rising to 0.57 V within the high phase, so the second stage discharged y1, q1 took a 1 and the prescaler divided by 4. A slow clock shows it at every corner. At ff, 125 °C and 1.26 V it reaches the loop's own frequencies: the chain alone at N = 13 (hand runs, schematic without wire loads) gave 24 cycles a period from 3.0 and 3.5 GHz tanks and 26 from 4.0 GHz, which fits the loop's 24 at N = 14 and the bench's single miss near the edge of the range.

The clocked PMOS of every input stage now sits next to its output node, as in the usual TSPC stage, so nothing reaches x while the clock is high (commit 025a951). The prescaler alone then divides by 5 with mode high at 0.5, 1.5 and 2.4 GHz at typical, `fast_hot_high` and `slow_bcs`, the chain alone counts right from 2.5 to 5.4 GHz at `fast_hot_high`, and the `divider` bench there counts all 42 periods right. The `inlock` bench at this crossing now starts in lock on code 3 and meets its rows, with no period miscounted, a correction of 18.3% and a start error of 199.9 ps (9.9 CPU-minutes). The modulus counter's flops keep the clocked PMOS at the supply end, but their stacks are two high and their clock is at most 500 MHz, and the chain at N = 13, 15 and 16 counts right there from 1.0 and 2.0 GHz tanks.

### Adaptive relock at slow and cold

At `slow_cold` the model relocks in 2.008 µs against 2 µs (1.736 µs at the slow corner). The filter's wide resistance reads 5.01 kΩ there against 4.32 kΩ at the slow corner, while its narrow resistance barely moves (8.73 against 8.98 kΩ). The series part left in wide mode is about 3.9 kΩ at both, so the switch that shorts XR2 has risen from about 0.3 kΩ to 1.1 kΩ. It is a complementary pair whose source sits at ctrl, so at 1.14 V each device has only about 0.5 V of gate drive in mid-window, which ss at −40 °C leaves close to threshold. An operating-point run of the pair alone gives the resistance over ctrl.

| ctrl (V) | 0.30 | 0.45 | 0.57 | 0.63 | 0.70 | 0.84 |
|---|---|---|---|---|---|---|
| Switch at `slow_cold` (Ω) | 86 | 261 | 1452 | 959 | 364 | 133 |
| Switch at the slow corner (Ω) | 88 | 179 | 317 | 309 | 233 | 129 |

The loop sits at 0.63 V on code 2 there. The slower wide zero leaves a tail after the overshoot (−1290 ppm at 0.4 µs, still −20 ppm at 2.0 µs). With the slow corner's filter values and every other parameter from `slow_cold`, the model relocks in 1.648 µs, and with the wide resistance alone set to 4.4 kΩ in 1.688 µs.

### Divider chain with ss transistors and bcs passives

At `slow_bcs` the chain at 3.8 GHz miscounts 19 periods and the chain at 3.5 GHz counts every period. The bench feeds the divide-by-2 from an ideal 100 µA, so the MCML swing falls with rppd (234 Ω/sq at bcs against 286 at wcs). A run of the chain at fixed N = 12 over the tank frequency, at the same corner, shows where it breaks.

| Corner | Divide-by-2 bias | MCML swing at 3.5 GHz | Preamp high phase at 3.5 GHz | Highest input that divides |
|---|---|---|---|---|
| slow (wcs) | ideal, 100 µA | 502 mV | 233 ps | above 4.2 GHz |
| `slow_bcs` | ideal, 100 µA | 325 mV | 164 ps | 3.5 GHz (fails at 3.7) |
| `slow_bcs` | bias block, 113.8 µA | 361 mV | 194 ps | 3.90 GHz (fails at 3.93) |

The divide-by-2 itself keeps dividing to at least 4.0 GHz in every case. The cvs_preamp's output rise slows as the swing falls, so its high phase narrows (116 ps at 3.8 GHz with the ideal source) and stops short of the rail, and the prescaler drops clocks. The bias block's current rises with the low rppd and recovers part of the swing, but the chain still fails from 3.93 GHz up, while the oscillator reaches 3.989 GHz at the top of the window and 3.966 GHz with code 0 and ctrl at the supply at this crossing. The chain must keep dividing above the oscillator's highest frequency, so this is a miss of the block and not only of the bench. At `fast_hot_low`, with the same bcs resistors, the chain divides to 4.2 GHz from either source (468 mV of swing, 100.5 µA from the bias block), so the miss needs ss transistors and bcs resistors together.

The front end now has the margin (commit 025a951). The divide-by-2's bias diode is a third of a clock device instead of half, and its sense and latch pairs grew by half, so the MCML swing at this crossing is 584 mV at 3.5 GHz from the bias block's 113 µA. The clock devices kept their size, so the tank sees the same load. The preamp's first inverter has an NMOS wider than its PMOS, which holds the prescaler clock's high phase at 49% at 3.5 GHz here, and the prescaler's widths doubled. The `frontend` bench reads the chain's highest working tank frequency over a grid of 3.8 to 4.8 GHz, with the divide-by-2 biased from the bias block. Hand runs of the same deck with the blocks' estimated wire loads put back (3 fF on the divide-by-2's latch and clock nodes, 5 fF on its outputs, 2 fF on the preamp's xn and xp, 5 fF on its output and on the prescaler's clock and output, 2 fF on q2 and q2b), and with twice those loads, give the margin that extraction may take.

| Corner | Bias block current | `fmax_ghz`, no wire loads | With the estimated loads | With twice the loads |
|---|---|---|---|---|
| typical | 99.6 µA | 4.8 or above | 4.8 or above | 4.8 or above |
| slow | 94.7 µA | 4.8 or above | 4.8 or above | 4.7 |
| fast | 103.6 µA | 4.8 or above | 4.8 or above | 4.8 or above |
| `slow_bcs` | 112.9 µA | 4.8 or above | 4.8 or above | 4.8 or above |

The grid stops at 4.8 GHz. Single-frequency runs of the chain alone with twice the loads fail from 5.1 GHz at the slow corners, in the prescaler's divide-by-4 loop. The `divider` bench counts all 42 periods right at typical, slow, fast, `slow_bcs` and `fast_hot_high`. The blocks draw 1.8, 0.38 and 0.15 mW at typical (divide-by-2 with its bias, preamp and prescaler at 3.5 GHz) and at most 2.2, 0.47 and 0.18 mW at fast, within their budgets.

### Settling bench at slow and cold

At `slow_cold` the `settle` run stopped in its first 100 ns with a time step too small, named on the inner node of the kit buffer that drives en. That buffer is static, and its inner node is only the first node of the deck that no source fixes. With ngspice's debug output on, the deck reports a NaN at that node in the Newton solution of the failing step. Every shorter retry ends in a NaN too, also with 100 Newton iterations a step, so the step falls to 1.25e-21 s and the run stops.

The step guard holds fb's edges near the reference edges, where they lie in lock. In the first dozen cycles fb runs 1.4 to 1 ns early, and with the bench's largest step of 1 ns every divided edge fell inside one step (1 ns steps over each rising fb edge and 0.34 to 0.79 ns steps over each falling one in the first 100 ns). Each failure came on such a step, 0.5 ns before the divided edge: at 97.5 ns in a plain run of the deck, at 81.5 ns with the bench's stop on `wide`, and at 57.5 ns in the review's run. A breakpoint at 81.9 ns splits that step, and the run is then identical up to it and goes on. The same coarse steps come at typical too, over the first 12 cycles, and there they timed the detector's first pulses only to the step. The first 13 DN pulses read between 0.98 and 5.3 ns in no order, where the resolved run gives a steady fall from 1.57 to 0.83 ns.

The 43 CPU-minutes of the failed run were spent after the failure. The bench's next `resume` started the analysis again from zero, the stop on V_B was met at its first point, the lines after it failed on a one-point vector, and the last `resume` ran the whole transient with no stop left.

The bench now takes steps of at most 100 ps, under the slowest q2 edge (119 ps at ss), and a stage that stops short of both its condition and its limit ends the run at once. The judged figures stay within 3% at typical and slow, while the acquisition figures, which the coarse first cycles had set, move. At fast `error_ppm` reads 0.082 against 0.045 ppm. The loop is still drifting there, and the same figure read over the 32 cycles ending one to five cycles earlier ranges from 0.011 to 0.033 ppm before and from 0.086 to 0.147 ppm after, so it follows where the judged window falls on that tail, about 240 times under its limit.

| `settle` | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after | `slow_cold`, after | `fast_hot_low`, after |
|---|---|---|---|---|---|---|---|---|
| `error_ppm` (at most 20) | 0.0454 | 0.0462 | 0.0784 | 0.0807 | 0.0453 | 0.0821 | 0.1959 | 0.3498 |
| `wander_ps` (at most 10) | 0.0113 | 0.0114 | 0.0195 | 0.0200 | 0.0567 | 0.0441 | 0.1776 | 0.0864 |
| `start_error_ps` (at least 1000) | 1421.9 | 1421.9 | 1398.7 | 1398.7 | 1438.2 | 1438.2 | 1398.6 | 1437.7 |
| `wide` falls (µs) | 1.661 | 1.511 | 1.902 | 1.522 | 1.498 | 1.481 | 1.265 | 1.303 |
| V_B within 10 mV of its floor (µs) | 7.672 | 7.520 | 10.161 | 9.777 | 6.008 | 5.992 | 7.369 | 7.136 |
| V_B's peak (V) | 0.414 | 0.407 | 0.431 | 0.410 | 0.396 | 0.395 | 0.429 | 0.365 |
| CPU-minutes | 7.92 | 8.99 | 9.93 | 11.22 | 6.58 | 7.55 | 9.18 | 8.17 |

The smaller step costs 13 to 15% more CPU over the whole bench, although the runs end up to a few dozen cycles sooner. At `slow_cold` the loop settles with fb 27.6 ps ahead of the reference on code 2.

The first run of the mended bench at `fast_hot_low` then ended one judged cycle short. V_B nears its floor by about 0.6 µV a cycle there. The control block stops on vfloor as it stood when `wide` fell, while the bench read the crossing against vfloor as it moved, 1.5 µV lower by then, so its crossing came 8 ns later, just past the reference edge where the judged cycles begin. The bench now reads the crossing at the control block's own level (commit 05a25ed). Every other run above reads the same figures that way, and `fast_hot_low` meets its rows with the figures in the table.

### Model bench at fast, hot and low supply

At `fast_hot_low` the `model` bench stops in its detector read ("blanking −21 ps, reset overlap 152 ps") and prints no loop figure. The cause is the bench's C_BW, not the detector. With Δθ off the controller's leakage at ff and 125 °C pushes 57.5 nA into V_B at vfloor (0.181 V), which holds V_B 10.7 mV above vfloor when it rests, and R_BW's DC sweep crosses zero at 0.192 V. The bench fits V_B's decay to vfloor, so it reads τ as 2.66 µs and C_BW as 14.2 pF, while an AC run at V_B gives 12.7 to 13.3 pF between 0.19 and 0.34 V. Each Δθ pulse then seems to charge about 9% more than the DC current can, and the blanking comes out negative. Fitted to its own rest level of 0.192 V, the same decay gives τ = 2.48 µs and C_BW = 13.2 pF, and the blanking reads 37 ps (30 to 42 ps over the leads, 45 ps at the fast corner).

The same block runs, read with that fit, give phase margins of 56.4° (fallback) and 58.1° (adaptive), bandwidths of 0.580 and 1.552 MHz, relock in 1.464 and 3.336 µs, spread depths of 0.4966 and 0.4965%, `clamp_overshoot` 5.2 mV, `pin_settle` 30.6 ns and `floor_hold` 9.3 mV. The bench now fits the decay towards that rest level (commit 1424b01), and its run at this crossing gives the same figures to the first decimal, with a blanking of 37.5 ps and `floor_hold` at 9.3 mV, within 0.7 mV of its limit. The charge path has since become a T-switch that takes the leak to vfloor (failure notes, "The charge switch leaked into C_BW at hot"), and the follower that holds vfloor runs twice the current. The bench at this crossing then reads a rest level 0.3 mV above vfloor, a blanking of 57 ps and `floor_hold` at 5.2 mV, and `settle` reaches the floor at 7.27 µs where it ran out of its 2500 cycles 10.8 mV above it before.

### Model bench with ff transistors and wcs passives

At `fast_wcs` the `model` bench stops in its tuning read ("the settling fits poorly (tau 29.8 ns, residual 0.122 MHz)"). Three of the 36 tuning runs fail the fit, all at a rail: code 0 at 0 V and at 1.26 V and code 7 at 0 V. There the varactors are at the end of their range, so the frequency moves by only 0.9 to 2.2 MHz over the fitted 28 ns, and the fitted τ (29.8, 35.1 and 30.9 ns) comes out longer than the window, which the fit refuses. The residuals (0.09 to 0.16 MHz) are far inside the fit's bound. Every run inside the window fits, with τ of 14 to 22 ns. This is a limit of the bench's read and not of the oscillator. Read with the mean over each refused run's last 12 ns instead, the same runs give phase margins of 61.3° and 62.7°, bandwidths of 0.590 and 1.631 MHz, relock in 1.480 and 3.064 µs, spread depths of 0.4970 and 0.4968%, `clamp_overshoot` 7.4 mV, `pin_settle` 30.6 ns and `floor_hold` 3.2 mV. The bench now keeps the fitted final level for a τ of up to two windows (commit 1424b01), and its run at this crossing gives phase margins of 61.3° and 62.7°, relock in 1.480 and 3.064 µs and `floor_hold` 3.2 mV, with every row met.
