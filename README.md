# Kentri

Kentri is a spread-spectrum LC clock generator IP in IHP SG13G2 (1.2 V, −40 to 125 °C) for the transmit side of 7 Gb/s serial lanes. A type-II charge-pump PLL multiplies a 125 MHz reference by 28 to give a 3.5 GHz half-rate clock, and a second-order MASH on a 12-to-16 divider lowers the ratio along a 31.25 kHz triangle for a 0.5% down-spread. Its technique is an adaptive bandwidth controller: while the detector sees a large phase error, a Δθ pulse charges C_BW and raises the pump bias V_B, so the pump current and the bandwidth rise and half of the filter resistor is shorted to move the zero with them. Once the error is small, V_B falls back through R_BW to a floor. A register bit (fallback) pins V_B at that floor.

```
 refclk ──► pfd ──up/dn──► charge_pump ──► loop_filter ──ctrl──► vco ──► output_buffer ──► ckout_p/n
  125 MHz   │   │            ▲ vb            ▲ wide              │ 3.5 GHz      (serializer clock load)
            │   └──► bandwidth_control (Δθ, C_BW, R_BW) ─────────┘
            │                                       divide_by_2 (MCML) ► cvs_preamp ► prescaler_45 ◄─► modulus_counter
            └─────────────────── fb, 125 MHz ◄──────────────────────────────────────────────────────────┘
                                                    sel[2:0] = N − 12 ◄── mash2 (SystemVerilog, clocked by fb)
```

Every analog block is a hand-written SPICE subcircuit in `circuits/` on the kit's devices (PSP MOS, rppd, cap_cmim), with the coils as pi models. `circuits/kentri_core.sp` joins them. The MASH is synthesisable SystemVerilog in `rtl/` and runs inside the transistor loop through ngspice's `d_cosim` on Icarus, driving the divider's select pins through kit standard-cell buffers.

## Results

All figures below are from the schematic: transistor netlists with the kit's junction estimates and estimated wire loads, and no layout. The `lock` figures come from the lock bench run of the CI check on a clean clone (`.ci/run`, 2026-12-20, commit 4500bd6, whose circuits and benches the submitted commit keeps unchanged); the other benches' figures come from the same run. Rows of the specification that have no figure yet are in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| `lock_typical`, mean output frequency error over the last 32 reference cycles | at most 20 ppm | 1.09 ppm | typical | `lock` |
| `lock_typical_hold`, peak-to-peak reference-to-feedback delay over those cycles | at most 10 ps | 0.28 ps | typical | `lock` |
| `lock_typical_start`, delay at the first detector cycle | at least 1000 ps | 1354 ps | typical | `lock` |
| `range_low`, lowest frequency over all codes in the ctrl window | at most 3.4125 GHz | 3.260 GHz (worst, fast) | all three | `vco` |
| `range_high`, highest frequency over all codes in the window | at least 3.5875 GHz | 3.767 GHz (worst, slow) | all three | `vco` |
| `bank_overlap`, least overlap of adjacent codes | at least 25% of a step | 243% (worst, slow) | all three | `vco` |
| `kvco_bound`, largest Kvco | at most 800 MHz/V | 683 MHz/V (worst, fast) | all three | `vco` |
| `buffer_swing` (project row), single-ended swing at the top of the range | at least 300 mV | 396 mV (worst, fast) | all three | `vco` |
| `divider_counts` (project row), wrong output periods, N = 12 to 16 | 0 | 0 of 41 a corner | all three | `divider` |
| `temperature_hold` (project row), margin of the code chosen at one end of −40 to 125 °C at the other end | at least 0 MHz | 39.2 MHz (worst, slow) | all three | `drift` |

The lock run simulated 275 transistors of the IP for 2.2 µs of loop time in 48 minutes of one core (47.5 as printed), including its preset and start-up runs, with V_B at 0.33 V and wide still asserted at the end. The plots were made from bench runs by `scripts/plots.py`: `doc/lock_typical.png` from a run of the lock bench at typical (bring-up harness, ctrl preset given directly, the same circuit and start) and `doc/tuning_typical.png` from the vco bench at typical in the CI run.

![Lock transient at typical](doc/lock_typical.png)

![VCO tuning at typical](doc/tuning_typical.png)

Random jitter, phase noise, spur, power and the loop's phase margin and relock times have no figures yet. Random jitter and phase noise will be estimates from `.noise` and the oscillator's impulse sensitivity function, since ngspice has no periodic noise analysis and its devices are silent in transient.

## Using it

Two commands do everything on a fresh machine of this kind. Both first run `scripts/setup.sh`, which installs whatever of ngspice, Icarus, Yosys and the Python packages is missing.

| Command | What it does |
|---|---|
| `make lock` | The main job: the whole transistor loop locking at the typical corner (`signoff sim signoff/kentri.toml lock --corner typical`), printing its figures. It takes about 48 minutes of one core. |
| `make test` | Builds the MASH for co-simulation, runs the project's own tests (`pytest`, the MASH testbench in Icarus, a Yosys read of the RTL), then `signoff run` on every configuration in `signoff/`. This is what CI runs (`.ci/run`). |

The project needs `signoff`, the sign-off command installed on this machine, which judges every locked row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), so the release is not signed off. To run one bench at one corner while designing, use `signoff sim signoff/kentri.toml BENCH --corner typical`.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| `vco` (`benches/vco.sp`) | VCO loaded by the output buffer (80 fF of cap_cmim a side) and the divide-by-2, every bank code, ctrl over 0.30 to 0.84 V | `range_low`, `range_high`, `bank_overlap`, `kvco_bound`, `buffer_swing` |
| `divider` (`benches/divider.sp`) | The divider chain from a tank-like clock to fb, N stepped through 12 to 16 with sel driven through kit buffers, every output period checked | `divider_counts` |
| `drift` (`benches/drift.sp`) | The oscillator as in `vco`, with the bank code chosen at −40 °C and at 125 °C (nearest the spread's centre at vmid), each tuned to both window edges at both temperatures | `temperature_hold` |
| `lock` (`benches/lock.py`) | The whole transistor loop with the MASH co-simulated: bank code preset, ctrl preset from its own open-loop oscillator run, power-up from zero state, 1.3 ns starting phase error, adaptive mode, 2.2 µs with trap and 50 steps a 3.5 GHz cycle | `lock_typical`, `lock_typical_hold`, `lock_typical_start` |

The lock bench starts the loop from zero state with the supply up, since the whole loop's operating point does not converge reliably. The reference is held low until the oscillator runs, and fallback holds V_B at its floor until then, as the sequencer will before acquisition. The first reference edge comes 1.3 ns after an fb edge, found by a short run of the same circuit from the same start, and fallback is released just before it. `lock` works out `error_ppm` (mean output frequency over the last 32 reference cycles against 28 times the reference), `wander_ps` (peak-to-peak delay from reference to feedback edge over those 32 cycles) and `start_error_ps` (that delay at the first detector cycle) with `kentri/measure.py`, which has its own tests in `tests/`. Behavioural stand-ins for every block, with the same names and ports, are in `benches/models/behavioural.sp`; `benches/lock.py --behavioural GROUPS` runs the loop with some blocks replaced, which is how the loop was brought up.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One analog block a file, and the top level `kentri_core.sp` |
| `rtl/` | The MASH (`mash2.sv`) |
| `benches/` | Sign-off benches, co-simulation pieces (`cosim/`), block test decks (`blocks/`) and behavioural models (`models/`) |
| `kentri/` | Measurement code shared by the benches |
| `signoff/` | The sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| `tests/` | Unit tests, the MASH testbench, planted faults (`faults/`) |
| `doc/` | The design review table and the notes on design failures |

## Planted faults and documents

Two deliberate test bugs are planted by signoff in copies of the project: `tests/faults/swapped_swallow_bits.patch` swaps two select bits of the modulus counter and must fail `divider_counts`, and `tests/faults/mash_second_stage_lags.patch` feeds the MASH's second stage one cycle late and must fail the MASH testbench. `doc/design_review.rst` keeps the review of the plan with the test or run that covers each finding, and `doc/failures.md` the design failures met so far with their causes and fixes.
