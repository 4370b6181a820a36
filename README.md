# Kentri

Kentri is a spread-spectrum LC clock generator IP in IHP SG13G2 (1.2 V, −40 to 125 °C) for the transmit side of 7 Gb/s serial lanes. A type-II charge-pump PLL multiplies a 125 MHz reference by 28 to give a 3.5 GHz half-rate clock, and a second-order MASH on a 12-to-16 divider lowers the ratio along a 31.25 kHz triangle for a 0.5% down-spread. Its technique is an adaptive bandwidth controller: while the detector sees a large phase error, a Δθ pulse charges C_BW and raises the pump bias V_B, so the pump current and the bandwidth rise and 4.4 kΩ of the 8 kΩ filter resistor is shorted to move the zero with them. Once the error is small, V_B falls back through R_BW to a floor. A register bit (fallback) pins V_B at that floor.

```
 refclk ──► pfd ──up/dn──► charge_pump ──► loop_filter ──ctrl──► vco ──► output_buffer ──► ckout_p/n
  125 MHz   │   │            ▲ vb            ▲ wide              │ 3.5 GHz      (serializer clock load)
            │   └──► bandwidth_control (Δθ, C_BW, R_BW) ─────────┘
            │                                       divide_by_2 (MCML) ► cvs_preamp ► prescaler_45 ◄─► modulus_counter
            └─────────────────── fb, 125 MHz ◄──────────────────────────────────────────────────────────┘
                                                    sel[2:0] = N − 12 ◄── kentri_logic (SystemVerilog): registers, sequencer,
                                                    bank[2:0], cal, fallback, en ◄──   bank_search, lock_detector, triangle, mash2
```

Every analog block is a hand-written SPICE subcircuit in `circuits/` on the kit's devices (PSP MOS, rppd, cap_cmim), with the coils as pi models. `circuits/kentri_core.sp` joins them. The divider front end (`divide_by_2`, `cvs_preamp`, `prescaler_45`) is also drawn, by one Magic script a block in `layout/` from the kit's device generators, and every bench that holds it simulates its extracted netlist. The logic is synthesisable SystemVerilog in `rtl/` (`doc/registers.md` has its ports, registers and sequence). After reset it enables the bias, holds ctrl at vmid through cal for 25 µs, searches the bank code by counting fb against refclk over 1024 reference cycles a trial, and then watches lock in windows of 256 cycles. It pins V_B in fallback or once locked with spread on, runs the spread triangle and the MASH on fb, guards the divider word against moduli outside 12 to 16, and falls back to vmid and a kept code when calibration cannot succeed or the reference stops. The MASH also runs inside the transistor loop through ngspice's `d_cosim` on Icarus, driving the divider's select pins through kit standard-cell buffers.

## Results

The figures below come from the schematic (transistor netlists with the kit's junction estimates and estimated wire loads) or from the loop model, whose parameters the `model` bench measures at each corner from block runs of the same netlists. The divider front end is the exception: every bench that holds the divide-by-2, the preamplifier or the prescaler simulates their extracted layout, so "schematic" below means the schematic with the extracted front end in it. Every figure in the table comes from the CI check on a clean clone of commit e68a5c0 (2026-12-23). The CI check of 820e978 (2026-12-24) read every worst figure of the table the same to the printed digit. Rows of the oscillator, divider, front end, pump and controller blocks read the same to the printed digit as in the CI checks of b06af34 and 2672ef7. The loop model's rows moved, because the model now takes the measured skew charge, fb delay and C2 tables, and so did the `lock` and `settle` rows, whose benches now start the controller from its operating point and take steps of at most 100 ps. Rows of the specification without a met figure are in `signoff/pending`, which CI prints.

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| `lock_typical`, mean output frequency error over the last 32 reference cycles | at most 20 ppm | 0.553 ppm | typical | `lock` | schematic |
| `lock_typical_hold`, peak-to-peak reference-to-feedback delay over those cycles | at most 10 ps | 3.87 ps | typical | `lock` | schematic |
| `lock_typical_start`, delay at the first detector cycle | at least 1000 ps | 1354 ps | typical | `lock` | schematic |
| `lock_settle`, as `lock_typical` with the oscillator and dividers phase-domain and fitted at the corner | at most 20 ppm | 0.082 ppm (0.046 typical, 0.081 slow) | fast | `settle` | schematic blocks around a fitted model |
| `lock_settle_hold` | at most 10 ps | 0.044 ps (0.011 typical, 0.020 slow) | fast | `settle` | schematic blocks around a fitted model |
| `lock_settle_start` | at least 1000 ps | 1399 ps (1422 typical, 1438 fast) | slow | `settle` | schematic blocks around a fitted model |
| `lock_count`, reference cycles of ten whose output count is not 28, both runs of the pair | 0 | 0 | all three | `inlock` | schematic |
| `lock_correction`, share of the starting offset removed after ten cycles | at least 5% | 19.53% (19.97 typical, 20.23 slow) | fast | `inlock` | schematic |
| `lock_correction_start`, starting offset of the pair | at least 50 ps | 199.3 ps | typical | `inlock` | schematic |
| `range_low`, lowest frequency over all codes in the ctrl window | at most 3.4125 GHz | 3.227 GHz | fast | `vco` | schematic |
| `range_high`, highest frequency over all codes in the window | at least 3.5875 GHz | 3.706 GHz | slow | `vco` | schematic |
| `bank_overlap`, least overlap of adjacent codes | at least 25% of a step | 181.3% | slow | `vco` | schematic |
| `kvco_bound`, largest DC or fast-step Kvco | at most 800 MHz/V | 623.6 MHz/V (581.8 typical, 514.1 slow) | fast | `vco` | schematic |
| `buffer_swing` (project row), single-ended swing at the top of the range | at least 300 mV | 386.1 mV | fast | `vco` | schematic |
| `divider_counts` (project row), wrong output periods, N = 12 to 16 | 0 | 0 | all three | `divider` | schematic |
| `frontend_speed` (project row), highest tank frequency that the chain divides right, from a grid of 3.8 to 4.8 GHz | at least 4.19 GHz | 4.8 GHz, the grid's top | all three | `frontend` | extracted front end |
| `temperature_hold` (project row), margin of the code chosen at one end of −40 to 125 °C at the other end | at least 0 MHz | 45.5 MHz (55.2 typical, 73.5 fast) | slow | `drift` | schematic |
| `startup_stress` (project row), the pair's largest voltage over a power-up | at most 1.65 V | 1.408 V (1.321 typical, 1.215 slow) | fast | `startup` | schematic |
| `reference_spur`, spread off, untrimmed, 800 MHz/V | at most −40 dBc | −80.2 dBc (ten samples a corner, −80.2 to −84.9 dBc) | slow | `pfdcp` | schematic with mismatch |
| `pump_wander` (project row), spread of the delay over the 32 judged cycles of each `pfdcp` sample | at most 5 ps | 2.36 ps (1.47 typical, 1.42 fast) | slow | `pfdcp` | schematic with mismatch |
| `clamp_overshoot` (project row), V_B's peak under a sustained 1 ns error above the clamp's DC level | at most 10 mV | 4.8 mV (−1.3 typical, −8.1 slow) | fast | `model` | schematic |
| `pin_settle` (project row), fallback edge to V_B within 10 mV of the floor | at most 100 ns | 60.6 ns (39.9 typical, 26.9 fast) | slow | `model` | schematic |
| `floor_hold` (project row), vfloor's largest excursion after the pin | at most 10 mV | 2.4 mV (1.8 typical, 1.8 fast) | slow | `model` | schematic |
| `phase_margin_fallback` | at least 45° | 54.2° (57.6° typical, 59.8° slow) | fast | `model` | model |
| `phase_margin_adaptive` | at least 45° | 56.3° (58.7° typical, 60.9° slow) | fast | `model` | model |
| `bandwidth_fallback`, open-loop unity-gain frequency in fallback | 0.4 to 0.6 MHz | 0.565 MHz at the pump's DC floor current, missed at the lock point (about 1.1 to 1.4 MHz, below), in `signoff/pending` | typical | `model` | model |
| `bandwidth_adaptive`, open-loop unity-gain frequency in adaptive mode | at most 2 MHz | 1.599 MHz (1.501 typical, 1.570 slow) | fast | `model` | model |
| `relock_adaptive`, 17.5 MHz step to 20 ppm | at most 2 µs | 1.368 µs (0.848 typical, 0.992 fast) | slow | `model` | model without the filter switch's charge (below) |
| `relock_fallback` | at most 8 µs | 2.784 µs (2.024 typical, 2.352 slow) | fast | `model` | model |
| `spread_depth_adaptive` | 0.45 to 0.55% | 0.4997 to 0.5007% | all three | `model` | model |
| `spread_depth_fallback` | 0.45 to 0.55% | 0.4996 to 0.5004% | all three | `model` | model |
| `agreement_fallback`, largest model-to-transistor difference after a 1 ns step, started within 20 ppm | at most 20% | 5.21% (4.54% slow, 5.17% fast) | typical | `agreement_fallback` | model against schematic |
| `agreement_adaptive` | at most 20% | 10.60% (4.57% typical, 6.77% fast) | slow | `agreement_adaptive` | model against schematic |
| `logic_bench`, failed cases of the logic bench around the model | 0 | 0 of 24 | typical | `logic` | RTL around the model |
| `logic_cases`, cases run | at least 6 | 24 | typical | `logic` | RTL around the model |
| `logic_reset`, outputs unknown after reset in Icarus | 0 | 0 | typical | `logic` | RTL |
| `power`, whole IP with spread on: the transistor loop in lock plus the logic | at most 36 mW | 15.43 mW (10.13 analog, 5.30 logic) | typical | `power` | schematic with the extracted front end, and the synthesised logic |
| `power_stretch` (stretch row, gates nothing) | at most 25 mW | 15.43 mW | typical | `power` | as `power` |
| `logic_setup_slack`, worst setup slack of the routed logic, slow and fast Liberty with a 5% derate | at least 0 ns | 0.395 ns (1.346 fast) | slow | `flow` | routed logic |
| `logic_hold_slack`, worst hold slack | at least 0 ns | 0.118 ns (0.168 slow) | fast | `flow` | routed logic |
| `logic_route`, detailed-routing DRC and antenna violations | 0 | 0 (0 DRC, 0 antenna) | one run | `flow` | routed logic |
| `controller_start` (project row), time for V_B to come within 10 mV of its clamp under a sustained 450 ps lead from power-up | at most 200 ns | missed at slow: V_B stays on its floor, 172.2 mV below the 0.423 V DC clamp (160.8 ns typical, 80.7 ns fast), in `signoff/pending` | slow | `controller_start` | schematic |
| `spread_spur` (project row), worst fractional spur with spread on, V_B pinned, fixed fractions across the triangle and the whole triangle, both modes, worst mismatch sample | at most −40 dBc | missed: −4.30 dBc at 244 kHz (−5.25 typical, −6.56 fast; the whole triangle alone −40.2, −40.6 and −39.8 dBc), in `signoff/pending` | slow | `model` | model with tables from schematic block runs |

Both bandwidth rows are the linearised loop's open-loop unity-gain frequency, taken with the pump's DC current at the floor in fallback and at the clamp in adaptive mode. A large acquisition error sees the clamp's DC current, which is the gain that the adaptive row takes. In lock, though, the loop sees the detector and pump's charge gain at the locked skew. The `model` bench's skew sweep reads it at 46 to 54 µA, about twice the floor current, and with that gain the fallback loop's unity-gain frequency is about 1.1 to 1.4 MHz (model estimate on the skew tables of the `model` bench runs in `tests/cases`). `bandwidth_fallback` is therefore missed at the lock point and stands in `signoff/pending` as `lock_gain_slope`. CI reads it as met, because the skew tables reach only the stepped model and not its linearised loop.

The stepped model switches the filter's resistance with `wide` and carries no charge from the switch, so its relock leaves out the disturbance when `wide` falls after the step. On transistors that disturbance can take the output outside 20 ppm again after the model's relock time, so the circuit's adaptive relock can be longer than the model's figure. No bench reads the output as `wide` falls after a step, because the agreement runs compare 38 cycles with `wide` steady and `settle` judges only once V_B is on its floor. In fallback `wide` stays low and the switch does not move.

The agreement runs started from −4.0, 13.0 and −4.0 ppm (fallback) and 3.4, 14.7 and 7.6 ppm (adaptive) at typical, slow and fast, on the codes that the bank search keeps there (2, 1 and 3). In the adaptive spread run the model pins V_B after the 2048 cycles that the lock detector needs, as the logic does, so both spread rows are read with V_B at its floor. The `logic` bench's cases and their figures are in `doc/logic_bench.md`, and the planted search fault made 20 of its 22 cases miss in the same CI check.

In lock at typical the loop ends with V_B at 0.343 V and `wide` fallen by 2.0 µs (lock bench in the CI check of e68a5c0, 353 devices with the extracted front end, 19.5 CPU-minutes). ctrl moves 26.9 mV peak-to-peak within a reference cycle, nearly all of it the 2f0 ripple of the varactors. V_B falls back through R_BW with a time constant of about 2.4 to 3.6 µs over the corners, so the run ends before the controller returns to its floor. The `settle` bench runs until it does at every corner: in the same CI check `wide` fell at 1.51, 1.52 and 1.48 µs and V_B came within 10 mV of vfloor at 7.52, 9.78 and 5.99 µs at typical, slow and fast. These come earlier than in the CI check of 2672ef7 (1.66, 1.90 and 1.50 µs, 7.67, 10.16 and 6.01 µs), because steps of up to 1 ns had mistimed the detector's first pulses.

![Lock at typical: fb minus refclk, ctrl, V_B and wide over the 2.0 µs lock run](doc/lock_typical.png)

The plot above is the `lock` run at typical in the CI check of 820e978 (schematic with the extracted front end, generated by `scripts/plots.py`), which reads the same figures as that of e68a5c0. `wide` falls at about 1.55 µs there.

The `inlock` runs (CI check of e68a5c0, schematic with the extracted front end) start in lock at 3.4, 14.3 and 7.6 ppm at typical, slow and fast. Their third run, with no offset, drifts by 4.07, 2.90 and 8.67 ps over the ten cycles (2.55, 2.95 and 8.67 ps in the CI check of 2672ef7), above the 2 ps of the review's test for P3, so `inlock_zero_drift` stays in `signoff/pending`. The loop decks now skip ngspice's gmin ladders, and a start that differs by 1e-13 V moved the zero run's fb edges by up to 1.7 ps, so about 1.5 ps of that figure is the simulator's own scatter at 20 steps a cycle. The paired figures cancel that drift.

### Loop benches on the searched code

The loop benches run the code that the logic's bank search keeps at each corner, code 3 at typical, 2 at slow and 4 at fast, where `settle`, `inlock` and the agreement benches used to run codes 2, 1 and 4 and `lock` code 3 alone. Each bench finds it from its own oscillator copies at the vmid of its own bias run (in the benches' `signoff sim` runs while the rule was brought in, schematic, the counts were at typical 1035.6 for code 2 and 1014.7 for code 3, at slow 1036.0 for code 1 and 1012.9 for code 2, at fast 1035.4 for code 3 and 1015.3 for code 4). The agreement runs also read the oscillator's fast gain at 30 steps a cycle now. The table above gives their figures on those codes.

### Charge pump

The pump keeps both current sources on and steers each between ctrl and a dump node, which a two-stage follower holds at ctrl. Each steering pair is a PMOS (push) or NMOS (pull) pair driven from interlocked NAND and NOR gates, so one side of a pair is always on. A replica branch and amplifier set the push source's gate so that push equals pull at the present ctrl. The amplifier's replica node integrates the push-pull difference on a few tens of femtofarads, so it carries a series R-C (12 pF and 3.9 kΩ) to out, which leaves one integrator in the loop. With that and a 50 µA tail the push current follows a 130 mV step of V_B with a lag of 8.2, 12.7 and 6.1 ns and an overshoot of 9.3, 8.5 and 12.5% at typical, slow and fast (hand-run step decks, out at vmid). At out = 0.30 V the overshoot is 20 to 22%.

The block bench (`benches/blocks/charge_pump.sp`, `signoff sim` at the three corners on commit 5cadcd2, schematic, no mismatch) finds the static offset as the reference-to-fb skew of zero net charge with ctrl held at 0.30, 0.57 and 0.84 V.

| Figure | typical | slow | fast |
|---|---|---|---|
| Static offset, worst over ctrl (ps) | 13.5 | 14.6 | 14.3 |
| UP/DN mismatch, worst of floor and clamp (%) | 0.79 | 1.71 | 0.94 |
| ctrl disturbance a cycle (mV peak-to-peak) | 2.55 | 2.36 | 2.94 |
| Floor and clamp current at ctrl = 0.57 V (µA) | 27 and 147 | 26 and 138 | 29 and 162 |
| Push lag after a V_B step, `model` bench (ns) | 8.2 | 12.7 | 6.1 |

In the `pfdcp` samples (ten a corner) fb settles further ahead than the block bench's offset. With fb driven through the counter's own fb driver, as in the chip, the samples read 23.3 ps early to 0.2 ps late at typical, 35.3 to 6.9 ps early at slow and 13.5 ps early to 3.4 ps late at fast, with the spur at −80.2 to −84.9 dBc, and the same deck without mismatch reads fb 11.0, 23.1 and 4.0 ps early (`signoff sim` of `pfdcp` at each corner on the commit that moved fb onto the driver, schematic, outside a CI check). The driver's edge rises in 183 ps at slow against 40 ps for refclk, and the detector answers a slow fb edge later, so at slow the 20 ps aim is missed even without mismatch and the item stays in `signoff/pending`. With the kit buf_1 that drove fb before, the deck without mismatch read 21.0, 37.5 and 9.5 ps early. The delay within a sample wanders by at most 1.47, 2.36 and 1.42 ps at typical, slow and fast in the same runs, judged by the project row `pump_wander`. The 12.8 ps that an earlier run read at slow was the bench's time grid (`doc/failures.md`). The replica loop has 64 to 80° of phase margin over out and V_B at the three corners, and its dump, replica and gate nodes are back within 6 ns of every pulse. In an earlier run of the same bench on the source-switched pump of the first loop (commit c09f428), fb settled 58 to 304 ps late and the spur read −52 to −56 dBc.

### Bandwidth controller and floor

Δθ charges C_BW through a T-switch: a PMOS from vdd, 2.7 kΩ of rppd and an NMOS next to V_B, 243 to 361 µA at the floor over the corners, so each pulse carries the current that the model bench's DC sweep reads. The PMOS times each pulse and the cut. While Δθ is idle the node between the resistor and the NMOS is held at vfloor by a weak device, so the PMOS's leak (about 60 nA at ff and 125 °C) goes to vfloor and not into C_BW. With the single PMOS that leak held V_B 10.7 mV above vfloor at ff, 125 °C and 1.14 V (11.7 mV at 1.26 V), and with the T-switch it rests 0.06 and 0.07 mV above it (operating points of the controller with the bias block and the pump's vb gate, schematic). The clamp comparator compares four fingers of the pump's vb device against 5.35 floor units and is read by two self-biased inverter stages. Its output gates Δθ directly as the input nearest the output of a four-input NAND, so the charge is cut within a pulse. Under a sustained 1 ns error V_B stops within a few millivolts of the clamp's DC level at typical and fast and 8 mV below it at slow, and it reaches 10 mV below the clamp in 65, 145 and 33 ns at typical, slow and fast (`model` bench, `signoff sim` on the T-switch). The comparator's stages draw about 75 µA.

fallback pins V_B by switching C_BW onto vfloor. vfloor is held on 9.6 pF by a flipped voltage follower in the bias block, whose sink device takes C_BW's charge while the replica loop keeps the floor's level, and the pin switch's gate rises through about 7 ns of RC so that the charge ramps into the follower. The follower runs about 100 µA, because at ff and 125 °C its devices sit in weak inversion and at 55 µA a pin lifted vfloor 11.2 mV at 1.26 V.

| Figure (`model` bench, `signoff sim` on the T-switch, schematic) | typical | slow | fast | ff, 125 °C, 1.14 V | ff, 125 °C, 1.26 V | Limit |
|---|---|---|---|---|---|---|
| vfloor and V_B's rest level (V) | 0.2730, 0.2730 | 0.2524, 0.2526 | 0.2712, 0.2712 | 0.1807, 0.1810 | 0.1815, 0.1818 | |
| Clamp's DC level and V_B's peak under 50 pulses (V) | 0.4039, 0.4026 | 0.4239, 0.4158 | 0.3799, 0.3846 | 0.3601, 0.3633 | 0.3656, 0.3670 | |
| `clamp_overshoot` (mV) | −1.3 | −8.1 | 4.8 | 3.2 | 1.4 | at most 10 |
| Pump current at the floor and at the clamp (µA) | 27.3, 143.4 | 26.1, 134.1 | 28.4, 164.8 | | | |
| Δθ charge current at the floor (µA) | 294 | 243 | 361 | 330 | 378 | |
| V_B within 10 mV of the clamp after a sustained error starts (ns) | 65 | 145 | 33 | 65 | 57 | at most 200 |
| Blanking (ps) | 126 | 208 | 77 | 57 | 31 | |
| `pin_settle`, fallback edge to V_B within 10 mV of the floor (ns) | 39.9 | 60.6 | 26.9 | 32.6 | 28.1 | at most 100 |
| `floor_hold`, vfloor's largest excursion after the pin (mV) | 1.8 | 2.4 | 1.8 | 5.2 | 6.6 | at most 10 |

The single charge PMOS and the 55 µA follower read, in the same order, `clamp_overshoot` 3.2, −2.4, 3.5, 5.2 and 7.5 mV, charge currents of 284, 237, 348, 320 and 365 µA, V_B near the clamp after 57, 137, 33, 65 and 57 ns, blanking of 85, 186, 45, 37 and 19 ps, `pin_settle` 36.9, 57.0, 24.5, 30.6 and 26.3 ns, and `floor_hold` 3.4, 4.4, 3.3, 9.3 and 11.2 mV, the last over its limit. The NMOS's channel charge leaves V_B about 6 fC short at each turn-off, which shows as the longer blanking.

The pulses in that run are exactly 1 ns wide. The comparator still needs about 0.6 ns to cut at fast, so pulses of 0.9 to 1.1 ns let V_B step up to 12.1 mV past the clamp there (the bench's controller deck with those widths, 12.8 mV on the single charge PMOS), which is listed in `signoff/pending`.

### Oscillator stress

The `vco` bench prints the largest drain-source and gate-source voltage of the cross-coupled pair over every code and ctrl level (`signoff sim` on commit 6fcbb02, with ctrl fed through C2). The kit's rating for its thin-oxide devices is a gate-source voltage of 1.65 V at 125 °C, and drain breakdown from 2.0 V.

| Figure | typical | slow | fast |
|---|---|---|---|
| Pair drain-source and gate-source maximum (V) | 1.13 | 1.13 | 1.19 |
| Tank peak (V) | 1.70 | 1.61 | 1.78 |
| VCO power with the varactor bias divider (mW) | 3.75 | 3.28 | 4.12 |

These are settled figures. The `startup` bench powers the bias block and three oscillator copies up together (supply ramped in 20 ns, code 0 with ctrl at 0.84 V and at the supply, code 7 at 0.84 V) and prints the pair's largest voltage over 450 ns, judged by the project row `startup_stress` against the 1.65 V rating. The bias block used to pull its mirror gate down at start-up faster than its core could follow, so the tail current ran to twice its settled value and the pair saw 2.19 V at fast and 1.82 V at typical. Its start-up device now lifts the core's gate as a follower, the mirrors rise without overshoot in 140 to 230 ns, and the pair's largest voltage over a power-up is its settled value, at most 1.321 V at typical and 1.408 V at fast with ctrl at the supply (`startup` bench in the CI check of 263b311, schematic), and 1.215 V at slow.

The tank is current-limited, not voltage-limited, so the tail stays at 3 mA. The varactor bias divider draws about 0.2 mW, four times its earlier current, because its taps take the varactors' rectified current at start-up.

### Drawn front end

The divider front end is drawn in Magic, one Tcl script a block in `layout/` (`make layout` writes `build/layout/CELL.mag`). Each script places the kit's generated devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`) and wires them itself (the preamplifier and prescaler give their rows, run levels and pins to the placement and wiring they share in `layout/rows.tcl`), with the ports labelled on metal in the top cell and one `vdd` and one `vss`. The divide-by-2 is one mirrored row of its 13 transistors inside a substrate ring, with each latch node a single metal4 line from its gate track to its load resistor above it, the paired tracks drawn to equal length, and the coupling capacitors under the gate channel. The preamplifier and prescaler are an NMOS row over its substrate tie and a PMOS row in an n-well, wired in metal2 up and down and metal3 across, with the prescaler's clock on a metal3 track of its own. Every bench that holds these blocks simulates their capacitance-only extraction (the `layout` keys in `signoff/kentri.toml`), and each block also has a configuration of its own, of kind analog, with DRC in the kit's KLayout deck, LVS by Magic and netgen and one row on that block alone.

![Layout of the divide-by-2, the preamplifier and the prescaler](doc/layout_front_end.png)

The plot is made by `make layout-plot` (`scripts/layout_plot.py`) from the built layouts.

| Block | Devices | Area (µm²) | Extracted wiring (fF) | DRC errors | LVS | Row of its own configuration | typical | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| `divide_by_2` | 13 MOS, 6 rppd, 3 cap_cmim | 964.7 | 109.8 | 0 | match | `divide_by_2_speed`, highest tank frequency divided by 2, from an ideal 100 µA, at least 4.19 GHz | 5.4 | 5.4 | 5.4 |
| `cvs_preamp` | 8 MOS | 47.6 | 10.8 | 0 | match | `cvs_preamp_duty`, output high time at 2.1 GHz from a 0.5 V CML drive, 40 to 60% | 46.6 | 46.7 | 46.5 |
| `prescaler_45` | 37 MOS | 222.2 | 60.1 | 0 | match | `prescaler_45_speed`, highest clock divided by both 4 and 5, at least 2.1 GHz | 2.8 | 2.4 | 2.8 |

These figures come from each block's own configuration in the CI checks of b06af34 and 2672ef7, and are the same as in that of 18e4f83 (extracted layout). 5.4 GHz is the top of the divide-by-2 bench's grid, and a hand run of the same deck at slow divided up to 7.0 GHz. The area is the one that signoff's LVS check reports.

The `frontend` bench runs the whole chain (divide-by-2, preamplifier, prescaler and modulus counter at N = 13, fed from the bias block as in the loop) on the extracted netlists, as eleven copies on tanks from 3.8 to 4.8 GHz. 4.8 GHz is the top of its grid.

| Highest working tank frequency of the extracted chain (GHz) | typical | slow | fast | `slow_bcs` |
|---|---|---|---|---|
| `frontend` bench, row `frontend_speed` (at least 4.19) | 4.8 | 4.8 | 4.8 | 4.8 |
| Oscillator's highest frequency (`vco` bench, and `range_high` at `slow_bcs`) | 3.822 | 3.706 | 3.928 | 3.989 |

The bound of 4.19 GHz is 5% above 3.989 GHz, the oscillator's highest frequency at any corner or crossing. The figures at typical, slow and fast come from the `frontend` and `vco` benches in the CI checks of 18e4f83, b06af34 and 2672ef7, and the one at `slow_bcs` from one `signoff sim` run of `signoff/crossing/kentri.toml` on the same circuits and layouts (the oscillator's figure there is the schematic front end's, from the crossing runs). On the same netlists the `divider` bench counts all 42 periods right at `slow_bcs` and at ff, 125 °C and 1.26 V, where the schematic chain had miscounted 19 and 1 (`doc/failures.md`). In hand runs on the schematic with twice the estimated wire loads, the chain still divided to 4.7 GHz at the slow corner and 4.8 GHz elsewhere.

The whole IP comes to about 0.53 mm² in a floorplan estimate (`make floorplan`, `scripts/floorplan.py`). The two coils dominate it, sized by the modified Wheeler formula as octagonal spirals with a 40 µm keep-out ring. The schematic blocks are sized from their devices' outlines with four times the transistor area for wiring and a packing of 0.75, the drawn blocks by their LVS area, and the logic by Yosys's cell area on the kit's typical library at 70% utilisation.

| Part | Sized from | Area (µm²) |
|---|---|---|
| bias | schematic devices | 16,284 |
| vco | schematic devices | 13,202 |
| output_buffer | schematic devices | 1,135 |
| modulus_counter | schematic devices | 893 |
| pfd | schematic devices | 662 |
| charge_pump | schematic devices | 20,894 |
| bandwidth_control | schematic devices | 15,533 |
| loop_filter | schematic devices | 86,483 |
| divide_by_2 | drawn (LVS area) | 965 |
| cvs_preamp | drawn (LVS area) | 48 |
| prescaler_45 | drawn (LVS area) | 222 |
| coil_tank | 1 spiral, 334 µm across | 171,092 |
| coil_tail | 1 spiral, 249 µm across | 108,302 |
| kentri_logic | Yosys cell area / utilisation | 92,700 |
| IP | sum | 528,415 |

### Power

The `power` bench runs the whole transistor loop in lock at typical with spread on. The MASH is co-simulated at the triangle's centre word (N = 13.965), so sel moves on every fb edge, and the loop runs in fallback, because the logic pins V_B once it has declared lock with spread on. Each block's supply pin is metered on its own (the bench writes `kentri_core_metered`, the core with one supply port a block, from `circuits/kentri_core.sp`), and each block's power is its supply current averaged over 23 whole reference cycles. The bench first moves the preset until the output's mean frequency over those cycles is within 100 ppm of the spread's centre, and it fails unless every fb period counts the modulus that the MASH asked for. The logic's power comes from OpenSTA on its synthesised netlist (typical Liberty) with the switching activity of a gate-level Icarus run in an ideal loop, 4000 reference cycles in lock with spread on, which the bench runs itself (`benches/logic_power.py`, `benches/power/logic_tb.sv`).

| Block | Power (mW) | Share | Plan's budget (mW) |
|---|---|---|---|
| `vco` | 3.671 | 23.8% | 3.8 |
| `output_buffer`, into the serializer clock load | 3.080 | 20.0% | 3.6 |
| `divide_by_2` | 1.766 | 11.4% | 2.4 |
| `bias` | 0.675 | 4.4% | 0.6 |
| `cvs_preamp` | 0.407 | 2.6% | 1.2 |
| `charge_pump` | 0.183 | 1.2% | 0.5 with the detector and controller |
| `prescaler_45` | 0.174 | 1.1% | 1.5 |
| `bandwidth_control` | 0.102 | 0.7% | (with the pump) |
| `pfd` | 0.049 | 0.3% | (with the pump) |
| `modulus_counter` | 0.025 | 0.2% | 0.6 |
| `loop_filter` (switch gates only) | 0.000 | 0.0% | |
| `kentri_logic`, synthesised netlist | 5.301 | 34.4% | about 1 |
| IP | 15.433 | | about 15 |

These figures come from the `power` bench in the CI check of e68a5c0 (schematic with the extracted front end, 8.9 CPU-minutes). The analog blocks read the same as in the CI checks of b06af34 and 2672ef7, and the logic reads 5.301 mW against 5.246 mW there, because the stall flag and the search's recount added 9 flip-flops (3767 cells against 3691). The loop ran moduli 13, 14 and 15 in the averaged cycles, at 11.0 ppm below the spread's centre on bank code 3, which is the code the search keeps at the spread's centre at typical (it keeps code 2 for 3.5 GHz). The logic's figure is 5.05 mW internal, 0.19 mW switching and under 0.001 mW leakage, over 3691 cells and 673 flip-flops, every one clocked on each reference or fb cycle. It has no clock tree and no routed wire load, so its loads are pin capacitance only. OpenSTA's debug trace on one idle flip-flop shows it adding the kit's unconditional clock-pin table to the conditional ones, so the flip-flops' clock energy is probably counted about twice. One run outside the bench, on a copy of the typical Liberty without the 91 unconditional tables, read 2.54 mW for the logic. The bench reports the tool's sum, the higher of the two.

### Logic on the stock flow

The `flow` bench takes `kentri_logic` through the kit's stock OpenROAD flow (`benches/flow.py`, with `flow/config.mk`, the SDC `flow/kentri_logic.sdc` and the track and routing hooks in `flow/`) in its own folder, with a fixed seed and two threads, and then times the routed database with its extracted parasitics at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, one corner to an OpenROAD session, with a 5% derate. The flow repairs both corners (`CORNERS = slow fast`) with a 0.1 ns hold margin. The SDC times fb at 6.0 ns and refclk at 8 ns, and requires sel at the port within 3.0 ns of fb's edge, because the counter takes it at its next reload. Every path between the two clocks ends on a synchroniser's first stage, the settings bundle, the lock detector's Gray sample or the status read and cal, and is bounded at 4 ns with no hold check. The bundle is held for at least two fb cycles after its request, and each Gray count must arrive within one period of the faster clock. Detailed-routing DRC and antenna violations are counted by OpenROAD on the final database. The flow's own `make lvs` fails as installed, so the bench does not run it.

| Figure (`flow` bench, routed logic) | Value |
|---|---|
| Setup slack, slow / fast | 0.395 / 1.346 ns |
| Hold slack, slow / fast | 0.168 / 0.118 ns |
| DRC and antenna violations | 0 and 0 |
| Cells (fill excluded) | 5273 |
| Standard-cell area | 85,823 µm² |
| Core area | 175,035 µm² (49% utilisation) |
| Synthesised netlist of the `power` bench, typical Liberty | 3767 cells |

The figures come from the `flow` bench in the CI check of e68a5c0 (12.2 CPU-minutes on two threads, 7.9 minutes of wall time). The logic's stall repairs moved them a little from the CI check of 2672ef7 (setup 0.386 and 1.404 ns, hold 0.157 and 0.100 ns, 5279 cells on 174,037 µm² of core). The routed logic needs 175,035 µm² of core against the 92,700 µm² that the floorplan estimate takes from Yosys's area, so the IP comes to about 0.61 mm² with it.

### Crossing runs

Each block's shortest bench was run once, outside CI, at four crossings of the specification's ranges (`make crossing`, `signoff sim` on each, schematic): ss at −40 °C (`slow_cold`), ff at 125 °C and 1.14 V (`fast_hot_low`), and the slow and fast corners with their passives swapped (`slow_bcs`, `fast_wcs`, corners of `signoff/crossing/kentri.toml`). `doc/crossing.md` says how each crossing is set, and traces every miss.

The figures come from the schematic (transistor netlists with estimated wire loads, no layout), with the circuits of commit f8aae84 as they stand at commit e165bd1. Each row is judged by its locked or project limit. `drift` sets −40 °C and 125 °C itself, so at `slow_cold` it repeats the slow corner's figure and at `fast_hot_low` it differs from the fast corner only in the supply. `bandwidth_fallback` is a typical-only row, and its figures are shown for reference. Like the typical figure, they are read at the pump's DC floor current and not at the lock point's charge gain.

| Row | Bench | Limit | `slow_cold` | `fast_hot_low` | `slow_bcs` | `fast_wcs` |
|---|---|---|---|---|---|---|
| `range_low` | `vco` | at most 3.4125 GHz | 3.066 | 3.243 | 3.296 | 2.998 |
| `range_high` | `vco` | at least 3.5875 GHz | 3.751 | 3.927 | 3.989 | 3.661 |
| `bank_overlap` | `vco` | at least 25% | 169.4 | 236.9 | 219.6 | 189.2 |
| `kvco_bound` | `vco` | at most 800 MHz/V | 577.3 | 595.4 | 607.5 | 539.0 |
| `buffer_swing` | `vco` | at least 300 mV | 433.0 | 358.8 | 343.9 | 449.7 |
| `temperature_hold` | `drift` | at least 0 MHz | 52.6 | 56.4 | 53.1 | 37.6 |
| `divider_counts` | `divider` | 0 | 0 of 40 | 0 of 42 | **19**, all in the 3.8 GHz chain | 0 of 42 |
| `startup_stress` | `startup` | at most 1.65 V | 1.236 | 1.295 | 1.383 | 1.134 |
| `reference_spur`, worst of ten | `pfdcp` | at most −40 dBc | −79.8 | −82.9 | −77.1 | −85.1 |
| `phase_margin_fallback` | `model` | at least 45° | 58.9 | 56.4 | 55.4 | 61.3 |
| `phase_margin_adaptive` | `model` | at least 45° | 63.6 | 58.1 | 57.7 | 62.7 |
| `bandwidth_fallback` | `model` | 0.4 to 0.6 MHz | 0.482 | 0.580 | 0.547 | 0.590 |
| `bandwidth_adaptive` | `model` | at most 2 MHz | 1.579 | 1.552 | 1.423 | 1.631 |
| `relock_adaptive` | `model` | at most 2 µs | **2.008** | 1.472 | 1.736 | 1.480 |
| `relock_fallback` | `model` | at most 8 µs | 3.048 | 3.336 | 3.520 | 3.064 |
| `spread_depth_adaptive` | `model` | 0.45 to 0.55% | 0.4990 | 0.4966 | 0.4972 | 0.4970 |
| `spread_depth_fallback` | `model` | 0.45 to 0.55% | 0.4987 | 0.4965 | 0.4970 | 0.4968 |
| `clamp_overshoot` | `model` | at most 10 mV | −8.5 | 5.2 | −2.5 | 7.4 |
| `pin_settle` | `model` | at most 100 ns | 71.5 | 30.6 | 48.4 | 30.6 |
| `floor_hold` | `model` | at most 10 mV | 0.7 | 9.3 | 4.6 | 3.2 |

Figures in bold miss their row, and every other figure meets it, and the two misses stand in `signoff/pending`. The `model` bench first stopped at `fast_hot_low` and `fast_wcs`, in its C_BW and rail-tuning reads (`doc/crossing.md`). Its figures there come from the mended bench of commit 1424b01, which reads the same figures as before at typical, slow and fast to four decimals. `floor_hold` at `fast_hot_low` is 9.3 mV, within 0.7 mV of its limit. With the T-switch and the faster floor follower the `model` bench at `fast_hot_low` reads `floor_hold` 5.2 mV and meets every row (section above), and `settle` there reaches the floor at 7.27 µs. The other crossings were not rerun on those circuits.

The loop benches and a fifth crossing, ff at 125 °C and 1.26 V (`fast_hot_high`), were added to `make crossing` later, and each was run once with `signoff sim` on the commit that added them (schematic). The runs are not a whole `make crossing`, and `settle` has not been run at the crossings yet.

| Row | Bench | Limit | `slow_cold` | `fast_hot_low` | `fast_hot_high` |
|---|---|---|---|---|---|
| `lock_count` | `inlock` | 0 | 0 (code 2) | 0 (code 4) | stopped, divider gives 24 |
| `lock_correction` | `inlock` | at least 5% | 16.11 | 19.65 | |
| `lock_correction_start` | `inlock` | at least 50 ps | 200.0 | 199.9 | |
| `divider_counts` | `divider` | 0 | | | **1** of 42 |
| `phase_margin_fallback`, `phase_margin_adaptive` | `model` | at least 45° | | | 54.4, 56.8 |
| `bandwidth_fallback`, `bandwidth_adaptive` | `model` | 0.4 to 0.6 MHz, at most 2 MHz | | | 0.577, 1.585 |
| `relock_adaptive`, `relock_fallback` | `model` | at most 2 and 8 µs | | | 1.408, 3.392 |
| `spread_depth_adaptive`, `spread_depth_fallback` | `model` | 0.45 to 0.55% | | | 0.4979, 0.4976 |
| `clamp_overshoot`, `pin_settle` | `model` | at most 10 mV and 100 ns | | | 7.5, 26.3 |
| `floor_hold` | `model` | at most 10 mV | | | **11.16** on the single charge switch, 6.6 on the T-switch |

The `floor_hold` miss at `fast_hot_high` was read on the single charge switch and the 55 µA floor follower. On the T-switch and the 100 µA follower the same corner reads 6.6 mV (section above), so only the divider's miss stood in `signoff/pending` there. Both divider misses, at `slow_bcs` and at `fast_hot_high`, are mended in the drawn front end (section above and `doc/failures.md`), and `make crossing` now runs the `frontend` bench at every crossing too.

### CI time

The CI check on a clean clone (`.ci/run` on this 8-core machine, 2026-12-24, commit 820e978, with an empty HOME, no PDK_ROOT or FLOW_HOME in the environment and a read-only copy of the shared folder beside it) took 87 minutes 49 seconds of wall time and exited 0. Nothing else ran on the machine apart from the two plot scripts for about a minute. `signoff run` ran the loop's configuration eight jobs at a time (one a core). Its spec check took 59 minutes, and the three drawn blocks' configurations started when it ended, with three jobs each, beside the loop's faults, which took 27 minutes. The loop's configuration ended SIGNOFF OPEN: 40 of 43 spec items passed, the three that failed (`random_jitter`, `controller_start` at slow and `spread_spur`) are on the pending list, and the faults check caught 4 of 4. The drawn blocks' configurations each ended SIGNOFF PASS. pytest passed 307 tests, the MASH testbench 26 of 26 checks, the logic testbench 68 of 68 and the reset test 28 of 28. Each bench prints its own CPU minutes, and these are their sums, with those of the CI check of e68a5c0 beside them.

| Bench | Runs | Core-minutes, 820e978 | Each run | Core-minutes, e68a5c0 |
|---|---|---|---|---|
| `model` (block runs, skew tables, the model and its spur sweep) | 3 | 65.4 | 20.40 to 23.16 | 46.7 |
| `agreement_fallback` | 3 | 42.1 | 12.15 to 16.81 | 24.9 |
| `inlock` | 3 | 39.2 | 10.97 to 15.73 | 23.9 |
| `settle` | 3 | 37.9 | 10.20 to 15.44 | 29.2 |
| `agreement_adaptive` | 3 | 37.9 | 10.90 to 14.54 | 22.5 |
| `lock` | 1 | 31.5 | 31.5 | 19.5 |
| `frontend` | 3 | 31.2 | 10.31 to 10.58 | 19.4 |
| `pfdcp` | 30 | 27.4 | 0.79 to 1.05 | 19.7 |
| `logic` (block runs with the skew tables, 24 cases and the reset test) | 1 | 24.0 | 23.96 | 15.6 |
| `flow` (two threads) | 1 | 21.4 | 21.35 | 12.2 |
| `startup` | 3 | 17.9 | 5.64 to 6.26 | 10.4 |
| `vco` | 3 | 16.6 | 5.24 to 5.83 | 10.1 |
| `power` | 1 | 11.9 | 11.88 | 8.9 |
| `drift` | 3 | 10.5 | 3.19 to 3.78 | 5.6 |
| `divider` | 3 | 9.1 | 2.94 to 3.09 | 4.7 |
| `controller_start` | 3 | 5.8 | 1.73 to 2.24 | 3.3 |
| `speed` (`prescaler_45` configuration) | 3 | 16.3 | 4.90 to 5.85 | 9.1 |
| `halfrate` (`divide_by_2` configuration) | 3 | 5.4 | 1.76 to 1.83 | 3.3 |
| `duty` (`cvs_preamp` configuration) | 3 | 0.3 | 0.10 to 0.11 | 0.2 |
| fault `filter_capacitor_slip` (model) | 1 | 26.6 | 26.62 | 17.3 |
| fault `search_keeps_farther_code` (logic) | 1 | 26.2 | 26.24 | 17.1 |
| fault `swapped_swallow_bits` (divider) | 3 | 9.8 | 3.11 to 3.61 | 5.2 |
| Sum | | 514.3 | | 328.8 |

The circuits, benches and model of 820e978 are those of e68a5c0 apart from comments, and every worst figure of the loop's report and every fault's figure read the same to the printed digit. Every bench took 1.3 to 1.9 times its CPU of the day before on the same machine with the same code, so the machine ran slower that day. At this speed the CI check comes within 2.2 minutes of its 90-minute aim, and four benches' limits are less than three times their largest run (`lock` 90 minutes against 31.5, `model` 60 against 26.6 in the slip fault, `logic` 50 against 26.2 in the search fault, `controller_start` 5 against 2.24), which `ci_time_margin` in `signoff/pending` keeps open.

The figures come from the `cpu_minutes` line of each run's log under `build/signoff`, and the sums are of the unrounded figures. The fault `mash_second_stage_lags` runs the MASH and logic testbenches in Icarus, and the layout fault `divide_by_2_floating_tail_sources` reruns only the layout build and LVS, so neither prints CPU minutes. In the CI check of e68a5c0, against that of 2672ef7, the `model` bench added about 32 core-minutes (its skew sweeps take 9 to 10 minutes a corner and the spur sweep about 2), the logic bench and the two faults that rerun the model and the logic added about 31 more, because the block runs now hold the skew tables too, and `controller_start` added 3.3. The savings came from the loop decks, which no longer run ngspice's gmin ladders before source stepping finds their operating point (`agreement_*`, `inlock`, `power`, about 40 core-minutes), and from the front end's benches, which run one deck a frequency instead of copies side by side, so that no copy takes the time steps of another's edges (`frontend`, `speed`, `halfrate`, about 43 core-minutes). Every bench's limit was set to at least three times its largest run's CPU in the CI check of e68a5c0, because CPU time differs about threefold between machines.

## Using it

Two commands do everything on a fresh machine of this kind. Both first run `scripts/setup.sh`, which installs whatever of ngspice, Icarus, Yosys and the Python packages (numpy, scipy, control, pytest and cocotb) is missing. Where the Python on PATH is externally managed and refuses pip, the packages go into `build/venv`, which the Makefile puts first on PATH for every bench. It also checks for OpenROAD, OpenSTA and the stock flow scripts (`FLOW_HOME`, /opt/orfs/flow by default), which no package provides, and stops if one is missing.

| Command | What it does |
|---|---|
| `make lock` | The main job: the whole transistor loop locking at the typical corner (`signoff sim signoff/kentri.toml lock --corner typical`), printing its figures. It took 19.5 minutes of one core in the CI check of e68a5c0 and 31.5 in that of 820e978. |
| `make test` | Draws the front end with Magic (`make layout`), builds the MASH for co-simulation, runs the project's own tests (`pytest`, the MASH and logic testbenches and the reset test in Icarus, a Yosys synthesis of `kentri_logic`), then `signoff run` on every configuration in `signoff/`: the loop's own with a job a core, and the three drawn blocks' side by side with a third of the cores each, started once the loop's spec check has ended so that they run beside its faults. This is what CI runs (`.ci/run`). |
| `make flow` | The `flow` bench by hand into `build/flow` (`FLOW_THREADS`, two by default) |
| `make layout-plot`, `make floorplan` | The front end's layout plot in `doc/`, and the IP's area estimate (after sign-off has run on the drawn blocks) |

The project needs `signoff`, the sign-off command installed on this machine, which judges every locked row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. `make test` runs it on four configurations, so each prints its own verdict line, the loop's first and the three drawn blocks' after it, and Kentri is signed off only when all four read SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), so the release is not signed off. To run one bench at one corner while designing, use `signoff sim signoff/kentri.toml BENCH --corner typical`.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| `vco` (`benches/vco.sp`) | VCO loaded by the output buffer (80 fF of cap_cmim a side) and the divide-by-2, every bank code held at five ctrl levels from 0.30 to 0.84 V from time zero, one 30 mV step a level for the fast gain, the divide-by-2 checked behind every code. ctrl is fed through 100 Ω into a copy of the filter's C2, as the loop loads it, and the bench fails when ctrl's mean strays 2 mV from its source | `range_low`, `range_high`, `bank_overlap`, `kvco_bound`, `buffer_swing` |
| `divider` (`benches/divider.sp`) | The divider chain from a tank-like clock to fb, from zero state, N stepped through 12 to 16 with sel driven through kit buffers, every output period checked, with a 20 ps step and `xtrtol=7` for its XSPICE sel registers | `divider_counts` |
| `frontend` (`benches/frontend.py`) | The bias block's operating point for the divide-by-2's current, then eleven runs of the divider chain at N = 13 (the prescaler divides by 5, 4 and 4), one for each tank frequency from 3.8 to 4.8 GHz in 100 MHz steps, so that each run steps on its own edges only, each fed as in `divider` and loaded with the core's wires, 50 steps a cycle at 4.8 GHz. It prints `fmax_ghz`, the highest grid frequency up to which every run counts every output period right, and fails if the lowest one miscounts | `frontend_speed` (project row) |
| `drift` (`benches/drift.sp`) | The oscillator as in `vco` (ctrl fed the same way), with the bank code chosen at −40 °C and at 125 °C (nearest the spread's centre at vmid), each tuned to both window edges at both temperatures | `temperature_hold` |
| `lock` (`benches/lock.py`) | The whole transistor loop with the MASH co-simulated: the bank code that the search keeps at the corner (below), ctrl preset from its own open-loop oscillator run, the bias block and the controller at their own operating points (fallback holding V_B on its floor) and every other node from zero state, 1.3 ns starting phase error, adaptive mode, 2.0 µs with trap and 20 steps a 3.5 GHz cycle. The MASH's XSPICE devices would make ngspice cut `trtol` to 1 for the whole circuit, so the decks set `xtrtol=7`, the default | `lock_typical`, `lock_typical_hold`, `lock_typical_start` |
| `pfdcp` (`benches/pfdcp.py`) | Detector, pump, controller, filter and bias as transistors with a phase-domain oscillator and divider (`benches/models/phase_domain.sp`) whose divided edge stands in for the counter's q2 and drives fb through the counter's own fb driver, loaded by the detector, the 20 fF wire and the logic's clock input, in fallback, started at the skew of zero net pump charge found by one open-loop run whose fb edges sweep through it, 8 settling cycles and the 32 judged ones, ten mismatch samples a corner. A step guard (`benches/phasedomain.py`) puts breakpoints every 10 ps around the reference's edges and fb's, and the delays are read from the oscillator's phase node. The 125 MHz component of the ctrl ripple over the last 32 cycles is taken as narrow-band FM with the 800 MHz/V bound (`kentri/spur.py`) | `reference_spur`, `pump_wander` (project row) |
| `settle` (`benches/settle.py`) | The same transistor blocks and fb driver around a phase-domain oscillator fitted at the corner by the bench's own runs (the tuning curve of the code that the bank search keeps, from fixed-ctrl copies, and the fast gain and varactor pole from one ctrl step), started from that code with about 1.4 ns of phase error in adaptive mode, with steps of at most 100 ps so that no divided edge falls inside one step. An ngspice control block stops the run once `wide` has fallen, once V_B is within 10 mV of vfloor, and 32 cycles after that, which are judged. It fails if `wide` has not fallen within 1500 cycles or V_B has not reached its floor within 2500, and a stage that stops short of both its condition and its limit ends the run | `lock_settle`, `lock_settle_hold`, `lock_settle_start` |
| `inlock` (`benches/inlock.py`) | The whole transistor loop in adaptive mode, started in lock from its operating point as the agreement runs are (`benches/loopstart.py`). From one start, two runs move the reference by +200 and −200 ps from edge 12 on and run ten cycles more, and a third runs with no offset. The figures are read on half the pair's difference, which drops the drift they share. Each run counts the oscillator's cycles in every fb period | `lock_count`, `lock_correction`, `lock_correction_start` |
| `model` (`benches/model.py`) | Block runs at the corner for the model's parameters (each code's DC tuning at four ctrl levels, and codes 0 and 7 also at 0 V and at the supply, with ctrl fed through C2 as in `vco`, 36 ns runs whose settling frequency is fitted from 8 ns on, one ctrl step for the fast gain, the pump currents over V_B and over out from 0.05 V to vdd − 0.05 V, the push current's lag after a V_B step, the cal network's resistance, the controller's charge current, clamp (1 mV sweep), `wide` levels and R_BW·C_BW, V_B's peak under 50 sustained 1 ns pulses, a fallback pin from that peak with the pulses going on, the filter's R and C, the detector's overlap and blanking), then the spur tables: the detector and pump's charge into ctrl over one reference cycle against skew from −0.7 to +0.7 ns in 20 ps steps at the lock point with V_B on its floor (`benches/blocks/skew_sweep.sp`, gear integration), without mismatch and for the `pfdcp` bench's ten samples, fb's delay by modulus from the prescaler and counter, and C2 at ctrl with the varactors and the idle pump on it. Then the loop model in `model/`, with the spread's fractional spur sweep (`model/spurs.py`) | the phase margin, bandwidth, relock and spread rows, and the project rows `clamp_overshoot`, `pin_settle`, `floor_hold` and `spread_spur` |
| `controller_start` (`benches/blocks/controller_start.sp`) | The bias block, detector, pump and controller from power-up (supply and enable ramped from 0 in 20 ns, every node from 0 V, fallback holding V_B on its floor until the error starts), then fb 450 ps behind the reference every cycle from 350 ns. It prints `clamp_reach_ns`, the time until V_B is within 10 mV of the level it settles at, only once V_B has settled within 30 mV of the clamp's DC level read by a sweep in the same deck, so a stalled controller never passes | `controller_start` (project row) |
| `startup` (`benches/blocks/startup.sp`) | The bias block and three oscillator copies (code 0 at ctrl 0.84 V and at the supply, code 7 at 0.84 V) loaded as in the loop, supply ramped from 0 in 20 ns, 450 ns | `startup_stress` (project row) |
| `logic` (`benches/logic.py`, `benches/logic/`) | The model's block runs at typical, as the `model` bench makes them, then `kentri_logic` in Icarus under cocotb with its loops closed around the loop model: refclk and every fb edge from the model's times, sel sent back as each edge's modulus, cal, bank and fallback applied once a reference cycle. 24 cases cover calibration and lock in both modes, targets at 0.1 and 0.9 of a code step, cal from 0 V and 1.0 V, a search two codes off, calibration that cannot succeed on either side, spread with fb skewed by −1 to +1 ns, a steady 0.1% error, spread depth, spread toggled then a 17.5 MHz step, a stopped reference, a ratio loaded in lock, fallback toggled, bad register writes, fb stalled for 5 µs in lock and enable cleared and set again in lock (`doc/logic_bench.md`). Every case checks that the RTL ends on the code of the model's rule. Then the RTL's reset test in Icarus | `logic_bench`, `logic_cases`, `logic_reset` |
| `power` (`benches/power.py`, `benches/logic_power.py`) | The bank code that the search keeps at the spread's centre and its open-loop tuning for the preset, then the whole transistor loop from its operating point in lock, in fallback, with the MASH co-simulated at the triangle's centre word and one supply meter a block, placed so that the MASH's phase averages zero over the run. A 16-cycle try and then up to three 32-cycle runs move the preset along the secant of their frequency errors until the output is within 100 ppm of the spread's centre over the 23 averaged cycles. Every fb period must count the MASH's modulus. Then Yosys synthesis of the logic on the typical Liberty, a gate-level Icarus run to lock with spread on and OpenSTA's `report_power` on 4000 cycles of its activity. It prints each block's power and share, `analog_mw`, `logic_mw` and `total_mw` | `power`, `power_stretch` |
| `flow` (`benches/flow.py`, `flow/`) | The kit's stock OpenROAD flow on `kentri_logic` to a routed and filled database (fixed seed, two threads by default, `KENTRI_FLOW_THREADS`), then timing with extracted parasitics at the slow and at the fast Liberty corner with a 5% derate, and OpenROAD's DRC and antenna checks. A missing or unparsed report fails it. It runs once (`no_corners`) | `logic_setup_slack`, `logic_hold_slack`, `logic_route` |
| `agreement_fallback`, `agreement_adaptive` (`benches/agreement.py`) | The block runs for the code that the search keeps, then the whole transistor loop started from its operating point held by `.ic` (every node of a block operating-point deck, C2 set below C1 by the varactors' start-up charge read in a 16 ns start run, the reference edges on the fb edges). Each try is a full-length run that pauses once fb edge 12 has passed and goes on only when the fb frequency over the eight cycles before it is within 20 ppm. Otherwise ctrl is corrected from the loop's own frequency, by the curve's slope and then along the secant of the tries, at most six tries. The 1 ns reference phase step comes on reference edge 12, 38 cycles are compared with the model started from the state measured just before the step (`kentri/compare.py`), and the bench prints `start_frequency_error_ppm` and fails above 20 ppm | `agreement_fallback`, `agreement_adaptive` |

The loop model steps once a reference cycle. It takes the detector's pulse widths from the phase error, the pump charge at the present V_B (the push side through its measured lag), Δθ's charge into C_BW beyond the blanking and R_BW's discharge, the filter's exact update with R switched by `wide`, the oscillator's DC curve of the code in use with the varactor bias network's fast gain, and the MASH and triangle of the logic. The filter's switch is ideal and carries no charge, so the model leaves out the disturbance when `wide` falls after a step, which on transistors can take the output outside 20 ppm again after the model's relock time. The model keeps to the chip's limits. Each tuning curve is flat beyond its measured points (codes 0 and 7 are measured at the rails), the UP and DN currents fall with ctrl as the pump measures over the rails, so ctrl stops where they reach zero, cal charges the filter from vmid through its measured source resistance, and fallback pulls V_B to the floor with its measured time constant. Its linearised loop gives the phase margin and the open-loop unity-gain frequency in both modes, worst over the ctrl window of the codes that the bank search can leave the loop on (the code it ends on and its two neighbours). It takes the pump's DC current at the floor or the clamp, not the charge gain at the locked skew, which is about twice the floor current. Every run takes its code from the logic's search rule (`bank_code` in `model/tuning.py`), which keeps the nearer of the two codes whose fb counts at vmid bracket the target, and with spread on it aims at the middle of the triangle. With the extracted front end the search keeps codes 2, 1 and 3 at typical, slow and fast. Each pair of bracketing codes counts within about 1.5 of a tie (at typical 1034.0 against 1013.3 for 1024), so the oscillator's slowing by about 0.1% with the drawn front end on its tank (code 3 counts 1013.3 against 1014.4 before) moved each corner down one code from the 3, 2 and 4 that the schematic front end gave. Relock and spread depth come from the stepped loop, and spread depth is read from the output frequency averaged over 1 µs (`kentri/spread.py`). In adaptive mode the spread run leaves V_B free for the 2048 cycles that the lock detector needs and then pins it, as the sequencer does once lock is declared with spread on. For the logic bench, `Loop.edges()` runs one cycle as a generator. It yields the time of each fb edge, two in some cycles when the loop runs fast and none in some when it runs slow, and takes the modulus loaded at that edge from its caller (the RTL's sel) or, given None, from the model's own MASH and triangle. A cycle can leave out its reference edge, as with a stopped reference, and a modulus outside 12 to 16 raises an error instead of being clamped. `step()` runs one such cycle on the model's own MASH. `python3 -m model PARAMETERS.json` prints the figures of a parameter file that the `model` bench wrote.

Every loop bench runs the code that the logic's bank search would keep at its corner. The bench holds oscillator copies at the vmid that its bias run gives, read as the `model` bench reads its own, and walks from code 3 until it holds the two codes that bracket 1024 fb counts over 1024 reference cycles (or an end code). `bank_code` in `model/tuning.py` then keeps the nearer of the two, the lower code on a tie, and the bench prints it as `code`. Only that code's tuning curve is measured for the preset. The in-lock start of `inlock` and the agreement benches takes its open-loop curve only as a seed, so a copy that still drifts in its read window is reported and not refused there, but the agreement model refuses it. Where the loop's operating point falls back on a transient op (the divider chain has no operating point at ss and −40 °C), the start also holds the chain after the divide-by-2 in the state that a 5 ns run from zero reaches.

The lock bench starts the loop from zero state with the supply up, apart from the bias block, which starts at its own operating point (capacitors' inner nodes included) because its mirrors take 140 to 230 ns to rise from power-up, which the `startup` bench covers, and the controller, whose every inner node starts at the operating point of a deck of bias, pump and controller with fallback holding V_B on its floor, as the chip's controller settles while the bias comes up. The reference is held low until the oscillator runs, and fallback holds V_B at its floor until then. Note that the logic leaves fallback low during the bias wait, the cal wait and the search, so in the chip V_B can start acquisition anywhere between its floor and its clamp. The first reference edge comes 1.3 ns after an fb edge, found by a short run of the same circuit from the same start, and fallback is released just before it. Every bench that holds the divide-by-2 starts its master latch from an `.ic`. `lock` works out `error_ppm` (mean output frequency over the last 32 reference cycles against 28 times the reference), `wander_ps` (peak-to-peak delay from reference to feedback edge over those 32 cycles) and `start_error_ps` (that delay at the first detector cycle) with `kentri/measure.py`. Behavioural stand-ins for every block, with the same names and ports, are in `benches/models/behavioural.sp`, and `benches/lock.py --behavioural GROUPS` runs the loop with some blocks replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One analog block a file, and the top level `kentri_core.sp` |
| `rtl/` | The logic: `kentri_logic` with `registers`, `sequencer`, `bank_search`, `lock_detector`, `triangle` and `mash2` |
| `model/` | The sampled loop model and its linearised loop |
| `benches/` | Sign-off benches, the drawn blocks' own benches (`drawn/`), the frequency plan that they share (`plan.py`), the block runs and bank search that the loop benches share (`blockruns.py`), the in-lock start of the agreement and inlock runs (`loopstart.py`), the phase-domain oscillator's step guard and phase read (`phasedomain.py`), co-simulation pieces (`cosim/`), block test decks (`blocks/`) and behavioural models (`models/`) |
| `kentri/` | The ngspice runner and the measurement code shared by the benches (edges, spur, spread depth, block figures, the agreement comparison, CPU time) |
| `flow/` | The logic's configuration, SDC and routing hooks for the kit's stock OpenROAD flow |
| `layout/` | One Magic script a drawn block, writing its layout into `build/layout/` (`make layout`), and the rows and wiring that the preamplifier and prescaler share (`rows.tcl`) |
| `scripts/` | Setup, the layout plot (`make layout-plot`), the floorplan estimate (`make floorplan`) and the counter's edge read for the phase-domain benches |
| `signoff/` | The sign-off configuration, the locked limits (a copy, never edited), the drawn blocks' own configurations of kind analog with their shared corners (`common/`), the crossing corners and the pending list |
| `tests/` | Unit tests, the MASH and logic testbenches and the reset test (`rtl/`), the model's parameter sets (`cases/`), planted faults (`faults/`) |
| `doc/` | The design review table, the notes on design failures, the logic's registers and sequence, the logic bench's cases, the crossing runs and the plots (the front end's layout plot is made by `make layout-plot` from the built layout). `doc/lock_typical.png` and `doc/tuning_typical.png` are generated by `scripts/plots.py` from the `lock` and `vco` runs at typical in the CI check of 820e978 (schematic with the extracted front end) |

## Planted faults and documents

Five deliberate test bugs are planted by signoff in copies of the project. `tests/faults/divide_by_2_floating_tail_sources.patch` stops the metal1 from the divide-by-2's clock and diode sources 0.2 µm short of the substrate ring, so those sources float, and must fail the LVS check of `signoff/divide_by_2.toml` after the patched script has rebuilt the layout. `tests/faults/search_keeps_farther_code.patch` makes the bank search keep the farther of the two bracketing codes and must fail `logic_bench` (22 of the 24 cases ended on the wrong code on a patched copy, see `doc/logic_bench.md`). `tests/faults/swapped_swallow_bits.patch` swaps two select bits of the modulus counter and must fail `divider_counts`. `tests/faults/mash_second_stage_lags.patch` feeds the MASH's second stage one cycle late and must fail the MASH testbench. `tests/faults/filter_capacitor_slip.patch` types the side of the filter capacitor C1 as 145 µm instead of 245 µm and must fail `bandwidth_fallback` in the model bench, which is judged at typical alone (the patched copy in the CI check of e68a5c0 read 0.656 MHz against 0.6 MHz). It was aimed at `bandwidth_adaptive` while `bandwidth_fallback` was missed without it, and the split varactor has since lowered the adaptive bandwidth too far for the slip to lift it past 2 MHz. `doc/design_review.rst` keeps the review of the plan with the test or run that covers each finding, and `doc/failures.md` the design failures met so far with their causes and fixes.

## Where the plan changed

- The oscillator's fast gain is lower than its DC gain, not higher (0.75 to 0.80 of it in the model bench), because a ctrl step first couples into the varactors' AC-coupled bias node. The `kvco_bound` row is therefore set by the DC slope.
- The pump floor is about 27 µA and the clamp 5 times the floor. The margin rows are taken over the codes the bank search can choose, because the flat bottoms of codes 6 and 7 (155 to 190 MHz/V) are never used at the corners where they are flattest.
- The filter's 8 kΩ is split 3.58 and 4.42 kΩ, and the larger part is shorted while `wide` is asserted, so the wide zero is about 10% faster than with half shorted. That brings the adaptive relock at slow from 2.01 to 1.82 µs in the model.
- The VCO tail stays at 3 mA, because the tank is current-limited.
- The lock run stops at 2.0 µs instead of 2.2 µs, because the steered pump's loop costs about twice the CPU of the first loop. It stopped at 1.5 µs until the T-switch lengthened the blanking and the loop rang past 1.5 µs (`doc/failures.md`). In the CI check of 3b80025 it read 33 ppm over the 32 cycles before 1.35 µs and 84 ppm before 1.3 µs, so it cannot stop earlier. It takes 20 steps a cycle, as the agreement runs do, and keeps ngspice's default `trtol` despite the MASH's XSPICE devices.
- Every oscillator copy in the benches feeds ctrl through C2, because the varactors put about 40 mV of 2f0 ripple on ctrl in the loop, which moves the tuning by 20 to 37 MHz and steepens it near lock. With those curves one varactor pair tuned too unevenly over the window (153 to 664 MHz/V at fast), so the varactor is now split into four sections on staggered bias taps.
- The model carries the push current's lag behind V_B, measured by a block run at the corner. The replica amplifier's first 3.3 µA tail let it lag by about 62 ns, which pushed the adaptive relock at slow past 2 µs, so the amplifier now runs 50 µA with a series R-C at its replica node and the lag is 6 to 13 ns.
- CI runs one sign-off job a core (`SIGNOFF_CORES` follows `nproc`, seven before this release), the agreement runs take 20 steps a cycle, the lock and divider decks keep `trtol` at 7 under their XSPICE devices and the model bench's tuning copies run for 36 ns with a fitted read, to bring CI toward its 240 core-minutes.
- The clamp comparator is four pump fingers read by self-biased gain stages and cuts Δθ within a pulse, because one finger at a few µA acted cycles late and let V_B run 24 to 39 mV past the clamp. The charge resistor is 2.9 kΩ instead of 2.1 kΩ, so the step past the clamp at fast stays small. `doc/failures.md` lists the attempts on the way.
- Δθ charges C_BW through a T-switch with an NMOS next to V_B, because the single charge PMOS leaked 57 nA into C_BW at ff and 125 °C and held V_B 11 mV above its floor.
- vfloor is held by a flipped voltage follower that sinks, and the pin switch turns on through 7 ns of RC, because the plain follower let a pin from the clamp lift vfloor by 107 to 157 mV. The follower runs about 100 µA, because at 55 µA it let vfloor move 11.2 mV at ff, 125 °C and 1.26 V.
- The bias block's start-up device is a follower into the core's gate instead of a pull-down on the mirror gate, because the pull-down overshot the tail current to twice its value and the pair's voltage past the kit's rating at power-up.
- The loop benches start the bias block at its operating point, because its mirrors now take 140 to 230 ns to rise.
- The agreement runs start in lock from the loop's operating point and correct ctrl from the loop's own frequency before the step. The open-loop copies miss the in-loop tuning by 600 to 1100 ppm from that start.
- The model keeps to the chip's limits: tuning curves end at their measured points, the pump's current falls away towards the rails, cal charges ctrl through its measured network, and the fallback pin settles through its measured time constant.
- The phase-domain oscillator's step guard sits where fb's divided edge lies in lock and around the reference's buffered edges, not only on the reference source's edges, because fb's driver is 10 to 50 ps slower than the reference's kit buffer, so in lock the divided edge lies that far ahead of the reference source. The falling edges are guarded too, because a 1 ns step across one stopped a run or set the detector's DN for a whole cycle.
- The `settle` bench makes its guard from periodic pulse sources instead of one PWL, because a run of up to 2500 cycles would need a PWL of about 50,000 points.
- The MASH runs only with spread on or a fraction other than 0, because after spread was cleared its accumulators kept the triangle's residue and dithered the divider by ±1 every 21 cycles.
- The divide-by-2 runs three times its bias current in each clock device (a 1:3 mirror instead of 1:2) with sense and latch pairs grown by half, the preamplifier's first inverter has an NMOS wider than its PMOS and a driver half as large again, and the prescaler's widths are doubled, because with ss transistors and bcs resistors the chain failed below the oscillator's top frequency once its wire loads were counted. The prescaler's clocked PMOS sits next to the stage's output in each flop, because at the supply end it shared charge onto the output and the prescaler divided by 4 with mode high at ff, 125 °C and 1.26 V.
- The phase-domain benches drive fb through the counter's own output stage (`fb_driver` in `circuits/modulus_counter.sp`), fed by an edge shaped as the counter's q2 at the transistor corner, instead of a kit buffer into 20 fF.
- The logic takes about 5.2 mW by OpenSTA's sum on its synthesised netlist (2.5 mW with the flip-flops' clock energy counted once) instead of about 1 mW, because all 673 flip-flops are clocked on every reference or fb cycle, with no clock gating. The analog blocks take 10.1 mW against about 14 mW planned, so the IP's 15.4 mW stays near the plan's sum.
- The routed logic holds 5279 cells on 174,037 µm² of core at 45% utilisation, against Yosys's 64,905 µm² of cells at 70% in the floorplan estimate, so the IP grows from about 0.53 to 0.61 mm².
- Every loop bench and the model run the code that the logic's bank search keeps (`bank_code` in `model/tuning.py`), not the code whose ctrl for 3.5 GHz lies nearest the window centre. At the slow corner that moves them from code 1 to code 2.
- The model takes the detector and pump's measured charge against skew, fb's delay by modulus and C2 at ctrl as tables (J4). C2 at ctrl with the varactors and the idle pump on it reads 5.3 to 5.8 pF against the filter's 4.5 pF, and the charge gain near zero skew is about 50 µA against the 27 µA floor current, so the model's relock figures fell (0.848 µs adaptive at typical against 1.256 µs) and its phase margins by about 1.5°.
- The controller ignores a phase error shorter than about 550 ps at slow (350 ps at typical, 250 ps at fast), because its XOR, blanking chain and NAND stack are gate delays that double from fast to slow. An acquisition error of 450 ps therefore never widens the loop at slow. Six attempts on the circuit each lost the step past the clamp at fast or the model's blanking, so the mend (a faster clamp cut, steered charge current and the detector's own complements) is left open in `signoff/pending` (`doc/failures.md`).
- The spread's fractional spurs miss −40 dBc by about 35 dB in the model with the measured tables, because the charge's bend near zero skew folds the MASH's ±571 ps error into tones near the integer. The row `spread_spur` stands in `signoff/pending`.
