# Logic bench

The `logic` bench closes kentri_logic's loops around the loop model. The RTL runs in Icarus under cocotb, and the model stands in for everything analog: the detector, pump, controller, filter, oscillator and divider. The model's parameters come from its own block runs at the typical corner, measured by the same functions as the `model` bench, so the RTL sees the oscillator that the transistors give today.

## How the loop is closed

The model steps from the middle of one reference period to the middle of the next, and yields every fb rising edge of that period as it comes. The harness drives refclk and fb onto the RTL at exactly those times (rounded to the 1 ps precision of the build), reads sel 2 ns after each fb edge, just before fb falls, and sends 12 + sel back to the model as the modulus loaded at that edge. So the RTL's MASH and triangle set the divider, and the model's own MASH is not used.

Once a reference cycle, at the falling edge of refclk, the harness reads cal, bank and fallback and applies them to the model's next step. The register port is driven at the same falling edge and taken by the RTL at the next rising edge, one access a cycle. When no access is pending, reg_addr sits on the status register, so status is read every cycle.

Because refclk comes from the model's times and not from a free-running clock, a case can stop it (the model then leaves out its reference edges) or move its frequency (refclk's period and the model's f_ref together). A case can also stop the divider. The harness then puts the model's next fb edge out of reach, so neither the RTL nor the model's detector sees an fb edge while the oscillator runs on, and on restart the divider counts a whole modulus from the oscillator's present phase. A skew between fb and refclk is added as a delay on one side only: a positive skew delays the RTL's fb, a negative one its refclk, so the edges reach the RTL in time order.

Every case starts with a reset of the RTL and a new model loop, and checks that the RTL ends on the code that `model.tuning.bank_code` gives for what its search saw (review finding C1). A case that raises, for example on an unknown output or on a modulus the model refuses, is a miss.

## Cases

| Case | Finding | What it does and checks |
|---|---|---|
| `lock_adaptive` | C1 | Calibration and lock from reset. Search code against the rule, lock within the acquisition timeout, V_B within 10 mV of its floor at lock |
| `lock_fallback` | C1 | The same with fallback set, V_B pinned |
| `target_faster_tenth`, `target_faster_nine_tenths`, `target_slower_tenth`, `target_slower_nine_tenths` | R3 | Reference moved so that the target lies 0.1 and 0.9 of a code step from the centre code towards either neighbour |
| `cal_from_0v`, `cal_from_1v` | V2 | ctrl placed at 0 V or 1.0 V when cal rises; the search must still end on the centre code |
| `search_two_codes_off` | V4 | Oscillator two code steps fast during the search and restored when cal falls, with the target a quarter step below the centre code. The search ends two codes off on a code that cannot reach the target, steps one code after the 8000-cycle timeout and locks there |
| `fail_slow_reference` | V4, C2 | 140 MHz reference (3.92 GHz, beyond code 0's top): calibration_failed, cal held, code 0 kept |
| `fail_integer_12` | V4, C2 | Integer 12 at 125 MHz (3.0 GHz, below code 7's bottom): calibration_failed, cal held, code 7 kept |
| `spread_skew_minus_1ns`, `spread_skew_0ns`, `spread_skew_plus_1ns` | R4 | Spread on from reset, adaptive, fb skewed by −1, 0 and +1 ns. Lock within 9 windows of 256 cycles after the loop settles (every fb edge within 2 ns of its reference edge, one a cycle), then V_B pinned |
| `steady_error_loss` | S2 | After lock the model's cal holds ctrl at vmid with the oscillator 0.1% fast. Loss of lock within 16 windows, at a slip of 2 or 3 fb edges |
| `spread_depth` | V1, R6 | Spread on in adaptive mode. After lock and 1500 cycles, one triangle and 1 µs read through `kentri.spread`: depth 0.45 to 0.55%, V_B within 10 mV of the floor throughout, lock held |
| `spread_toggle_step` | P1 | spread_on set in lock (pin within 16 cycles, lock held over a triangle, V_B on the floor) and cleared (pin released, sel back to 2), then a 17.5 MHz step of the oscillator: V_B above the wide threshold, 20 ppm held over the last 2 µs of 40 µs, V_B back on the floor, locked |
| `reference_stop_spread`, `reference_stop_plain` | P2 | refclk stopped for 20 µs in lock, with spread on and off. ref_lost, cal and the pin set and locked clear by the 16th fb edge, then relock within 8000 cycles of the return with the bank unchanged, ref_lost held |
| `ratio_load` | P7 | 13.93 written through the shadow registers and loaded in lock. The integer reads 14 until the load, lock is held for 4000 cycles, the output runs at 27.86 times the reference within 100 ppm |
| `fb_stall_relock` | F1 | The divider stopped for 5 µs in lock and started again. lock_lost within two windows and 8 cycles of the stop and calibration_failed never set. Relock within 8000 cycles of fb's return, with the bank on the searched code (the rule's) throughout, cal low throughout (no new search) and lock held for four windows after |
| `enable_cycle` | F3 | enable cleared in lock for 3 µs and set again. en and cal low while it is clear. locked, lock_lost, calibration_failed, calibration_done and ref_lost read clear on every cycle from the first read after the clear until the sample before cal falls at the end of the new search, which must take at least the bias wait, the cal wait and three trials. calibration_done set as cal falls, on the rule's code, then lock |
| `fallback_toggle` | | fallback set and cleared in lock: the pin follows within 16 cycles and lock is held |
| `bad_writes` | C3 | Writes to addresses 10 to 15 change nothing and read 0. Integer 13 is accepted with spread off, spread_on after it is refused with word_refused. After a restart, a step of 8389 with spread on is refused. The loop then calibrates and locks on the word in use |

The bench also runs the RTL's own reset test (`make reset-test`) and prints its count of unknown outputs.

## Results

Run with `signoff sim signoff/kentri.toml logic --corner typical` at commit 7f5e892, on the schematic block runs at typical. It took 6.35 CPU-minutes, about 2 of them the block runs, and printed `failures = 0`, `cases = 24` and `reset_unknown = 0`, so `logic_bench`, `logic_cases` and `logic_reset` are met. Codes are bank codes, and every case ended on the code that the rule gives for what its search saw. With today's block runs the rule gives code 2 for the plain word and code 3 for the spread's centre.

| Case | Result | Code | Figures |
|---|---|---|---|
| `lock_adaptive` | pass | 2 | V_B 0.36 mV above its floor at lock |
| `lock_fallback` | pass | 2 | |
| `target_faster_tenth` | pass | 2 | target 3.5398 GHz (reference 126.423 MHz) |
| `target_faster_nine_tenths` | pass | 1 | target 3.6016 GHz (128.628 MHz) |
| `target_slower_tenth` | pass | 2 | target 3.5251 GHz (125.897 MHz) |
| `target_slower_nine_tenths` | pass | 3 | target 3.4690 GHz (123.892 MHz) |
| `cal_from_0v`, `cal_from_1v` | pass | 2 | ctrl at 0.574 V at the first count from either side |
| `search_two_codes_off` | pass | 3 | search on code 4, step 8000 cycles after the search, lock on code 3 |
| `fail_slow_reference` | pass | 0 | code 0 tops out at 3.831 GHz against 3.920 GHz |
| `fail_integer_12` | pass | 7 | code 7 bottoms out at 3.068 GHz against 3.000 GHz |
| `spread_skew_minus_1ns`, `spread_skew_0ns`, `spread_skew_plus_1ns` | pass | 3 | lock 8.69 to 8.70 windows after the loop settled, V_B pinned |
| `steady_error_loss` | pass | 2 | loss after 6 windows at a slip of 2 fb edges |
| `spread_depth` | pass | 3 | depth 0.4981%, V_B pinned, lock held |
| `spread_toggle_step` | pass | 2 | pin set and released, sel 2 on every fb edge after spread is cleared, V_B peak 0.404 V after the step, 20 ppm from 1.27 µs on, back on the floor |
| `reference_stop_spread`, `reference_stop_plain` | pass | 3, 2 | watchdog at fb edge 16, relock 18.5 µs after the return without a search |
| `fb_stall_relock` | pass | 2 | lock_lost 2.04 µs after the stop, relock 16.4 µs after fb returned, on code 2 throughout |
| `enable_cycle` | pass | 2 | status clear from the clear until the new search ended 6552 cycles after enable, then lock |
| `ratio_load` | pass | 2 | output at 27.86000 times the reference |
| `fallback_toggle` | pass | 2 | |
| `bad_writes` | pass | 3 | unused writes ignored, integer 13 then spread_on and a step of 8389 refused, then a normal lock |

Before commit 06386f3 the RTL had both faults that the review found (F1 and F3), and the two new cases, run by hand on the RTL of 93fa93d with the parameters of this run, both missed. With fb stopped in lock, the first acquisition window after the loss read no fb edge, which the sequencer took for a slow oscillator, so it stepped from code 2 to code 1 and relocked there 17.6 µs after fb returned. With enable cleared in lock, status still read calibration_done through the bias wait, the cal wait and the new search. A window with no fb edge is now a stall that keeps the code, and clearing enable clears the old calibration's status (`doc/registers.md`).

Before commit 2178a9a, `spread_toggle_step` missed. Once spread_on was cleared the MASH was given integer 14 and fraction 0, but its first accumulator still held 806828 from the triangle, so the second one wrapped every 2^24 / 806828 fb cycles and sel read 3 and then 1 about every 21 fb cycles. Each pair moved fb by 571 ps and back, past the Δθ blanking, so after the 17.5 MHz step V_B stayed 132 mV above its floor and the output never held 20 ppm. The MASH now runs only with spread on or a fraction other than 0 (`doc/failures.md`).

The planted fault `tests/faults/search_keeps_farther_code.patch` (the search keeps the farther of the two bracketing codes) was applied to a copy of the tree at commit 7f5e892, and the whole bench was run there with `--out`, block runs included (6.44 CPU-minutes). It printed `failures = 22` of 24. Every case but `fail_slow_reference` and `fail_integer_12`, whose targets lie beyond the bank and never reach the comparison, missed, most of them by ending on code 3 where the rule gives 2.

## Running it

The bench measures the model's parameters afresh on every run, which takes about 2 CPU-minutes of ngspice, and no setting makes it take them from an earlier run. It writes `parameters.json`, `cases.jsonl` (one line a case, with every check), `cases.log` and `results.xml` into its run folder.
