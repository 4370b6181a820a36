Design review
=============

The plan was reviewed against the specification before design work began, and a second reading of the plan added three cases later (S1 to S3). The first transistor loop was then reviewed with its runs (findings L1 to L7), and the updated plan once more (P1 to P7). The rebuilt pump and the loop model were reviewed with a clean-clone CI run (findings M1 and M2), and the as-built loop once more against the work still to come (V1 to V5). The loop at every corner was reviewed with its ``settle`` runs and a reading of the plan for the logic (C1 to C4 from the reading, H1, H2 and N1 from the runs). The logic, the drawn front end, the flow and power were then reviewed with a clean-clone CI run, the review's own logic cases and whole-loop runs at slow and fast (F1 to F6), together with a reading of the plan for jitter, the spread's spurs and the datasheet (J1 to J5). Each finding below has a failing case, a fix or the reason for none, and the test or run that covers it. Where that test or run is not built yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A fixed filter zero misses the adaptive relock (2 µs) at the slow corner and the fallback phase margin (45°) at the fast corner with Kvco 20% low.
     - The zero moves with the mode. A switch shorts half of the 8 kΩ rppd while ``wide`` is asserted (``circuits/loop_filter.sp``), and the pump current is made from a reference across rppd so that current times resistance tracks.
     - ``model`` rows ``relock_adaptive`` at slow and ``phase_margin_fallback`` at fast (built), and ``tests/test_model.py``, which sweeps Kvco ±20%, R and C ±10% and pump current ±10% on the nominal set and prints the worst margin, bandwidth and relock without judging them.
   * - R2
     - serious
     - A bank of 3.26 to 3.74 GHz at typical misses 3.5875 GHz at slow and 3.4125 GHz at fast, and 1.4 steps of tuning a code leave 2 to 12% overlap.
     - The bank spans at least 3.21 to 3.79 GHz at typical, and each code tunes over at least 1.8 steps.
     - ``vco`` rows ``range_low``, ``range_high``, ``bank_overlap`` and ``kvco_bound`` at all three corners (built), and the ``vco`` bench at the four crossings of ``make crossing`` (built, run outside CI, figures in ``doc/crossing.md``).
   * - R3
     - serious
     - A three-step binary search can end a whole step from the target, ctrl rails and the sequencer hangs in acquisition.
     - A fourth count keeps the nearer bracketing code, counts run over 1024 cycles, the search aims at the spread's centre, and an acquisition timeout steps the code once and then sets calibration_failed.
     - ``logic`` bench cases ``target_faster_tenth``, ``target_faster_nine_tenths``, ``target_slower_tenth`` and ``target_slower_nine_tenths`` (built, met: each ends on the code of the model's rule), and ``search_two_codes_off`` for the timeout and the step. The settling run starts from the code of the same rule.
   * - R4
     - serious
     - With spread on, fb edges dithered by up to ±571 ps land on the refclk edges that close the lock detector's windows, so lock takes about 1 ms.
     - Count windows close on the falling edge of refclk.
     - ``logic`` bench cases ``spread_skew_minus_1ns``, ``spread_skew_0ns`` and ``spread_skew_plus_1ns`` (built, met: lock 8.69 windows after the loop settles, V_B pinned).
   * - R5
     - serious
     - A 2 µs lock run reads 22 to 28 ppm, and a run long enough passes the default 30-minute bench limit.
     - The lock bench runs 2.0 µs in adaptive mode (2.2 µs on the first pump, 1.5 µs on the single charge switch), presets ctrl from its own open-loop oscillator run, starts from power-up, has ``minutes = 100``, and prints its device count and CPU time.
     - ``signoff sim signoff/kentri.toml lock --corner typical`` (built; figures in the README).
   * - R6
     - serious
     - An 8-bit spread step register cannot hold 587, so the depth is 0.22%.
     - 4-bit register address and a 16-bit step in registers 7 and 8.
     - The reset test, which reads the default step, and the ``logic`` case ``spread_depth`` (built, met: 0.4976% through the model with the RTL's triangle and MASH).
   * - R7
     - minor
     - The fb domain was to be timed at 8 ns, but fb runs at 6.0 ns during acquisition at the fast corner.
     - The flow times fb at 6.0 ns.
     - ``flow`` rows ``logic_setup_slack`` and ``logic_hold_slack`` (built, met: the routed logic times with fb at 6.0 ns and a 5% derate at the kit's slow and fast Liberty corners, worst setup slack 0.386 ns at slow and worst hold slack 0.100 ns at fast, with ``logic_route`` at 0). Closed.
   * - R8
     - minor
     - No transistor run changed sel, so the modulus counter's switching was never simulated.
     - A divider bench steps N through 12 to 16, and the power bench runs in lock with spread on.
     - ``divider`` bench, row ``divider_counts`` at all three corners (built), and the ``power`` bench (built): the whole transistor loop in lock at typical with the MASH co-simulated at the spread's centre word, where the counter runs moduli 13, 14 and 15 as the MASH asks, and the bench fails unless every counted period matches the MASH's sequence. Closed.
   * - R9
     - minor
     - The MASH adds 1.3 to 1.5 ps with spread on in fallback, and CI with fault reruns takes about 350 core-minutes.
     - Budgets corrected.
     - ``model`` row ``random_jitter_spread`` (not built yet) and one timed CI run.
   * - R10
     - minor
     - A per-cycle maximum minus minimum of the output frequency reads 0.56% for a 0.4998% triangle, because the MASH moves single cycles.
     - Spread depth is read from the frequency averaged over at least 1 µs.
     - ``tests/test_spread.py`` (a triangle plus MASH-like noise of known size, a factor of 2, a swapped sign, truncated and garbled input), and the ``model`` rows ``spread_depth_adaptive`` and ``spread_depth_fallback`` (built).
   * - S1
     - serious
     - After the bank search at −40 °C, heating to 125 °C moves the tank about 70 MHz, and a code that tunes only ±60 MHz around vmid runs ctrl out of its window.
     - Each code tunes over about twice the plan's range (Kvco of 480 to 640 MHz/V at vmid, so ±100 to ±160 MHz around vmid), and the pump currents are scaled down in proportion. Simulated, the drift of one code from −40 to 125 °C is about 40 MHz rather than 70 MHz.
     - Project row ``temperature_hold`` of the ``drift`` bench (built): the code chosen at either end of the temperature range must still reach 3.4825 and 3.5 GHz within the window at the other end, at all three corners.
   * - S2
     - serious
     - A steady error below 1/256 (for example 0.29%) never makes two windows of 256 reference cycles differ by 2, so loss of lock is never declared.
     - The lock detector accumulates the signed difference of fb and refclk counts from the moment of lock and declares loss at ±2, without clearing it each window.
     - ``logic`` bench case ``steady_error_loss`` (built, met: a 0.1% error after lock is declared lost at a slip of 2 fb edges, 6 windows in).
   * - S3
     - serious
     - The lock run ends at 2.2 µs, before V_B has fallen and ``wide`` has dropped, so a controller that stays wide, or a filter switch that disturbs ctrl when it opens, still passes.
     - The settling run must continue until ``wide`` has fallen and V_B is at its floor, judge the last 32 cycles after that, and fail if either never happens.
     - ``settle`` bench at every corner (built): it runs until ``wide`` has fallen and V_B is within 10 mV of its floor, judges the 32 cycles after that, and fails if either never happens. In the CI check of 85e2bff ``wide`` fell at 1.73, 1.87 and 1.49 µs and V_B reached its floor at 7.74, 10.12 and 6.00 µs at typical, slow and fast, and ``lock_settle`` read at most 0.42 ppm and 0.151 ps over the judged cycles. The lock bench prints V_B and ``wide`` at its end for the record, and judges nothing on them.
   * - L1
     - serious
     - The source-switched pump shares charge with ctrl at every edge. In lock fb lags 210 ps, UP outlasts DN by 254 ps (more than the Δθ blanking), ctrl carries a 46 mV spike, and V_B never returns to its floor.
     - Always-on sources steered between ctrl and a dump node held at ctrl by a follower, with interlocked switch drives (``circuits/charge_pump.sp``).
     - Pump block bench at three corners (static offset 11, 16 and 17 ps), ``pfdcp`` rows with ten samples a corner, the ``lock`` bench's printed offset, ripple, V_B and ``wide``, and ``settle`` returning to the floor at three corners.
   * - L2
     - serious
     - A model with V_B fixed at the clamp and no varactor bias pole differs from the transistor loop by about 40% of a phase step.
     - The model steps V_B each cycle (Δθ beyond the blanking, R_BW discharge, clamp, ``wide``) and carries the varactor bias network measured at the corner.
     - ``agreement_adaptive`` and ``agreement_fallback`` at three corners.
   * - L3
     - serious
     - At the 683 MHz/V bound with a 6.4 clamp ratio the adaptive bandwidth is within 6% of 2 MHz.
     - The clamp is 5 times the floor current, set from the model's worst case with 10% margin.
     - ``bandwidth_adaptive`` at three corners.
   * - L4
     - minor
     - A 3% long load resistor in the divide-by-2 built a simulation aid into the product.
     - The divide-by-2 is symmetric, and every bench starts its master latch from an ``.ic``.
     - ``divider`` at three corners and at slow and −40 °C, ``vco`` (checks the divide-by-2 behind every code), ``lock``.
   * - L5
     - minor
     - The tank peaks at 1.89 V on thin-oxide devices at fast.
     - The ``vco`` bench prints the pair's largest drain-source and gate-source voltages. A cut tail raised the DC Kvco past its bound (the tank is current-limited), so the tail stays at 3 mA.
     - ``vco`` bench figures ``pair_vds_max_v`` and ``pair_vgs_max_v`` at three corners.
   * - L6
     - minor
     - The divider bench has no operating point at slow and −40 °C.
     - The bench starts from zero state with the supply up.
     - ``divider`` at slow and −40 °C, run outside CI.
   * - L7
     - serious
     - The ``vco`` bench read the fast part of the tuning, and the pump floor was set for the wrong Kvco.
     - Fixed-ctrl DC tuning and a small step for the fast gain, in both the ``vco`` and the ``model`` benches. The floor current is set from the DC gain. Every oscillator copy feeds ctrl through a copy of C2, as the loop loads it.
     - ``bandwidth_fallback`` at typical, and the ``vco`` bench's ``kvco_dc_max_mhz_v`` and ``kvco_fast_max_mhz_v``. With ctrl fed through C2 both were missed until the varactor was split into four sections on staggered bias taps (``doc/failures.md``). Both are met in the ``signoff sim`` runs of commit 6fcbb02 and later.
   * - P1
     - serious
     - Spread set in adaptive mode keeps V_B at the clamp, and clearing it leaves V_B pinned.
     - The V_B pin is a level, fallback or (spread_on and locked), evaluated at every strobe.
     - ``logic`` case ``spread_toggle_step`` (built, met: the pin is set and released in lock, sel stays at 2 once spread_on is cleared, and the 17.5 MHz step relocks through the adaptive path back to the floor). It first missed because the MASH kept dithering on the triangle's residue, which the logic now clears (``doc/failures.md``).
   * - P2
     - serious
     - A stopped reference leaves DN set and ``locked`` high.
     - A reference watchdog clocked by fb clears ``locked``, sets ``ref_lost``, pins V_B and asserts cal.
     - ``logic`` cases ``reference_stop_spread`` and ``reference_stop_plain`` (built, met: the watchdog acts by the 16th fb edge, and the loop relocks without a search).
   * - P3
     - serious
     - A preset frequency error drifts fb by about 12 ps in ten cycles, so the in-lock correction and the agreement runs read the preset rather than the loop.
     - ``inlock`` runs twice from one preset with offsets of ±200 ps and judges half the difference. The agreement model starts from the frequency error measured over the transistor run's first cycles.
     - Agreement benches (built): they start from the loop's operating point, correct ctrl until the loop is within 20 ppm before the step, and start the model from the state measured there. Both are met at three corners in the CI checks of 18e4f83, b06af34 and 2672ef7, with the extracted front end (at most 5.21% in fallback and 10.60% in adaptive mode). ``inlock`` (built) runs the pair with ±200 ps from one start at three corners and judges half the difference, and its third run with zero offset prints the drift. In the CI checks of 18e4f83, b06af34 and 2672ef7 the pair corrected 19.97, 20.23 and 19.53% of 200 ps at typical, slow and fast with no miscount, and the zero-offset drift was 2.55, 2.95 and 8.67 ps over the ten cycles, above the 2 ps of this test; one attempt to start in phase did not bring it down (``doc/failures.md``), and it stands in ``signoff/pending`` as ``inlock_zero_drift``.
   * - P4
     - serious
     - The first plan's benches need about 490 core-minutes of CI.
     - CI is held to 240 core-minutes, and every bench prints its CPU minutes.
     - One timed CI run with the table of core-minutes by bench in the README. The CI check of 3b80025 summed to 221.6 core-minutes by the benches' own figures (332 for d9811d4, 318 for 60ff569), in 63 minutes of wall time. The 240 core-minutes were later replaced by a budget of 90 minutes of wall time on a clean clone. The CI check of 5dd400b, with the settle and inlock benches, summed to 296.9 core-minutes and took 48 minutes of wall time. The CI check of 85e2bff, with the logic bench and its fault, summed to 189.1 core-minutes and took 29 minutes 25 seconds, eight jobs at a time on eight cores.
   * - P5
     - minor
     - With V_B decaying, the adaptive relock comes close to 2 µs.
     - The relock rows come from the stepped model with V_B's decay.
     - ``relock_adaptive`` at the slow corner. The model also carries the push current's lag behind V_B, which the pump's replica amplifier now holds to 6 to 13 ns (``model`` bench's push run).
   * - P6
     - serious
     - A model with one Kvco a code at vmid misses the flat ends of the curves, where the fallback margin is least.
     - The model takes each code's whole DC curve, and the margin rows are the worst over the window of the codes the bank search can leave the loop on (the code the search ends on and its neighbours).
     - ``phase_margin_fallback`` at three corners, and ``tests/test_model.py`` (a flattened segment of a searched code lowers the margin, one of another code does not). The split varactor keeps the searched codes' slopes within 293 to 514 MHz/V over the corners (``vco`` bench).
   * - P7
     - minor
     - Separate integer and fraction writes pass through a wrong ratio and lose lock.
     - The divider word loads atomically through shadow registers and a strobe.
     - ``logic`` case ``ratio_load`` (built, met: 13.93 loaded in lock without loss of lock).
   * - M1
     - serious
     - Under a sustained 1 ns error V_B ran 26 to 40 mV past the clamp comparator's DC cut-off, because each Δθ pulse adds 20 to 30 mV and the comparator acted cycles late, while the model stopped V_B at the cut-off and read ``bandwidth_adaptive`` below the level the transistors reach.
     - The clamp comparator is four pump fingers read by self-biased gain stages, and its output gates Δθ as the input nearest the output of a four-input NAND, so the charge is cut within a pulse. The charge resistor is 2.9 kΩ (``circuits/bandwidth_control.sp``). At fast the cut takes about 0.6 ns, so pulses other than 1 ns wide can step up to 12.9 mV past the clamp, which stands in ``signoff/pending``. The model takes its clamp level from the control run's peak (or the DC level where that is higher), with its pump table reaching it.
     - Project row ``clamp_overshoot`` on the ``model`` bench's control run at three corners, and ``bandwidth_adaptive`` at three corners read at that level.
   * - M2
     - serious
     - The agreement runs stepped the reference about 200 ns after power-up, with the loop still 1100 to 3400 ppm off frequency, so the rows compared an acquisition transient.
     - Both agreement runs start from the loop's operating point held by ``.ic``, correct ctrl from the loop's own frequency in short runs of the same start, and apply the step once the error over the eight cycles before it is at most 20 ppm.
     - ``agreement_fallback`` and ``agreement_adaptive`` at three corners, each printing ``start_frequency_error_ppm`` and failing above 20 ppm.
   * - V1
     - serious
     - fallback pinned V_B by switching C_BW onto vfloor, whose follower could not sink, so vfloor rose 118 to 157 mV, ``wide`` fell at once and V_B took 295 to 495 ns to reach its floor.
     - vfloor is held by a flipped voltage follower that sinks the charge (``circuits/bias.sp``), and the pin switch's gate rises through about 6 ns of RC. The model pins V_B through the measured time constant, and its adaptive spread run pins V_B once the loop counts as locked, as the logic will.
     - Project rows ``pin_settle`` and ``floor_hold`` on the ``model`` bench's pin run at three corners, ``spread_depth_adaptive`` from the pinned state, and the pin test in ``tests/test_model.py``.
   * - V2
     - serious
     - cal charges C1 through vmid's 28.5 kΩ with τ near 3 µs, so a count started at once reads about one code step low, while the model set ctrl to vmid in one step.
     - The model holds ctrl through the measured cal network (vmid's source resistance and the pump's switch, from the ``model`` bench at the corner). The sequencer's wait before its first count belongs to the logic.
     - The cal test in ``tests/test_model.py`` (from ctrl at 0 V, within 1 mV of vmid after the network's time and not before). The ``logic`` cases ``cal_from_0v`` and ``cal_from_1v`` (built, met: the search ends on the centre code, with ctrl within 0.3 mV of vmid at the first count).
   * - V3
     - serious
     - The phase-domain oscillator's fb edges come up to 9 ps late near a reference edge, and the ``pfdcp`` samples at slow wander by up to 12.8 ps, so ``settle`` would pass or fail for reasons of the bench.
     - Breakpoints on the reference edges with a short step inside them, figures read from the phase node, and the replica loop's slow mode traced and fixed.
     - ``tests/test_phase_domain.py`` runs the oscillator alone at fixed ctrl with fb at 0, ±20 and ±40 ps from the reference for 200 cycles, and requires the fb waveform within 1 ps of one offset, the phase node within 1 ps of the lag and the frequency within 1 ppm (built). The project row ``pump_wander`` holds every ``pfdcp`` sample to 5 ps at three corners (built); in the CI check of 5dd400b, where ``tests/test_phase_domain.py`` passed, the samples wandered by at most 2.04, 2.40 and 1.61 ps at typical, slow and fast. The wander was the bench's time grid and not the replica loop, whose margin is 64 to 80° (``doc/failures.md``).
   * - V4
     - serious
     - The model extended every tuning curve a volt past the window and let ctrl integrate without bound, so a reference beyond the top code locked in the model.
     - The ``model`` bench measures codes 0 and 7 to the rails and the pump's currents over out from 0.05 V to vdd − 0.05 V. Tuning curves end at their measured points, and the model scales each pump current by its measured share at the present ctrl, so ctrl stops where the current falls away.
     - The rail test in ``tests/test_model.py`` (a reference 20 MHz beyond code 0's reach never locks and leaves ctrl at its rail). The ``logic`` cases ``search_two_codes_off``, ``fail_slow_reference`` and ``fail_integer_12`` (built, met).
   * - V5
     - serious
     - The benches still to come would push CI past its time, and CPU time differs threefold between machines.
     - CI is held to 90 minutes of wall time on a clean clone, every bench prints its CPU, and the README tables them from that run. The loop runs start from the operating point.
     - One timed CI run on a clean clone, with the README's table of core-minutes by bench. The CI check of 18e4f83, the first with the extracted front end in every bench that holds it and the drawn blocks' own configurations, took 51 minutes 35 seconds and 292 core-minutes (189 in the check of 85e2bff, of which the new benches account for 63). The CI check of b06af34, with the ``power`` and ``flow`` benches added, took 60 minutes 49 seconds and 343 core-minutes. The CI check of 2672ef7, with the same benches and figures, took 62 minutes 41 seconds and 364 core-minutes.
   * - C1
     - serious
     - Four rules picked the bank code. At typical the logic keeps code 3 (counts 1035.1 and 1014.4 for codes 2 and 3) while ``settle``, ``inlock`` and both agreement runs ran code 2, and at slow the logic keeps code 2 while the model and benches ran code 1.
     - One function, ``bank_code`` in ``model/tuning.py``, holds the logic's rule (fb counts over 1024 reference cycles at the measured vmid, the nearer of the bracketing pair, the lower code on a tie). The model, the in-lock start (``benches/blockruns.py`` walks the codes at the bench's own vmid until it holds the pair) and ``lock`` take their code from it.
     - Unit tests on the nominal parameters and on one parameter set of each corner (``tests/test_model.py``), a test that the benches' walk keeps the rule's code over all eight codes, and every ``logic`` case, which compares the code the RTL ends on with the rule's. The benches run codes 3, 2 and 4 at typical, slow and fast.
   * - C2
     - serious
     - The model's step gave one fb edge a cycle and drew each modulus from its own MASH, so a count around it clipped at 1024 and calibration failure could not be seen, nor a stopped reference made.
     - ``Loop.edges()`` yields every fb edge of a reference cycle and takes the modulus that the caller loads at each, a cycle can leave out its reference edge, and a modulus outside 12 to 16 raises.
     - Unit tests in ``tests/test_model.py`` (a loop held 1% fast counts 1034 ± 1 edges over 1024 cycles, a left-out reference edge gives no UP pulse, a modulus of 11 raises, ``edges()`` and ``step()`` agree), and the ``logic`` cases ``fail_slow_reference`` and ``fail_integer_12``.
   * - C3
     - moderate
     - The register guard checked the integer and fraction but not the spread, so integer 13 then spread_on, or a step of 8389, asked the MASH for 11 and both the MASH and the model clamped it silently.
     - The guard takes the triangle's top and bottom at every load and every spread_on change, refuses a word whose MASH range leaves 12 to 16 and sets the sticky ``word_refused``. The model raises on any modulus outside 12 to 16.
     - The ``logic`` case ``bad_writes``, the guard cases of ``tests/rtl/logic_tb.sv``, and the model test where a modulus of 11 raises.
   * - C4
     - serious
     - ``SIGNOFF_CORES`` was fixed at 7, so a machine of two cores would run seven jobs and stretch each run 3.5 times past its own limit.
     - The job count follows ``nproc``, and ``.ci/run`` prints the core count.
     - One timed clean-clone CI run, with the README's table of core-minutes by bench: the CI check of 85e2bff printed 8 cores and 8 runs at a time, and took 29 minutes 25 seconds. The drawn blocks' configurations run side by side after the loop's, with a third of the cores each (rounded up).
   * - H1
     - moderate
     - At the fast corner, 125 °C and 1.14 V, V_B rested 10.8 mV above vfloor because the off charge switch leaked about 50 nA into R_BW, so ``settle`` never saw V_B reach its floor, and ``floor_hold`` read 11.2 mV at 125 °C and 1.26 V.
     - The charge path is a T-switch: an NMOS next to V_B whose inner node a weak holder ties to vfloor while Δθ is idle (``circuits/bandwidth_control.sp``). The floor's follower runs about 100 µA instead of 55 µA (``circuits/bias.sp``). V_B now rests 0.06 and 0.08 mV above vfloor there.
     - ``settle`` at fast, 125 °C and 1.14 V (V_B within 10 mV of its floor at 7.27 µs), and the ``model`` bench at fast, 125 °C and 1.26 V (``floor_hold`` 6.6 mV), both in ``make crossing`` (``doc/crossing.md``).
   * - H2
     - moderate
     - The in-lock start stopped at two crossings: the judge's ``meas`` found no fb edge 12 when a try lagged, and the open-loop read refused a drifting copy.
     - The judge pauses after reference edge 11 and runs on to fb's next edge whichever way the try is off, and the open-loop read only seeds the tries. Where the loop's operating point falls back on a transient one, the divider chain is held at a state a short run reaches.
     - ``inlock`` at ``slow_cold`` and ``fast_hot_low`` in ``make crossing`` (both met, ``doc/crossing.md``). At fast, 125 °C and 1.26 V the divider chain miscounted because the prescaler shared charge onto its stage outputs. With the clocked PMOS moved next to each output the chain counts right there, and ``inlock`` at that crossing read a count of 0 and 18.3% correction in one ``signoff sim`` run (schematic, before the front end was drawn).
   * - N1
     - minor
     - With the system's externally managed Python first on PATH, pip refused and CI stopped in seconds.
     - ``scripts/setup.sh`` installs the packages (cocotb among them) into ``build/venv`` when the interpreter is externally managed, and the Makefile puts that environment first on PATH for every bench.
     - A clean clone with ``/usr/bin`` first on PATH ran ``make setup`` and ``make unit`` (183 passed) on the virtual environment.
   * - J1
     - serious
     - Kicks at outp and outn alone miss the oscillator's slow paths: the varactor wells' 15 to 20 kΩ resistors, tail and bias-chain flicker through AM-to-FM, and the tap divider.
     - Kicks also at the tail node and the tail source, each read at least 50 ns after it, and quasi-static sensitivities from small DC steps of the ``vco`` circuit for the slow sources, each source's share printed.
     - Not built yet: the random-jitter estimate (``jitter_estimate`` in ``signoff/pending``).
   * - J2
     - serious
     - ``.noise`` works about the DC operating point only, the oscillator's ``.op`` lands on its balanced point, and a static pump, detector or divider reads the wrong noise or none.
     - One held-bias deck a phase of the cycle, each holding source's current read through a CCVS, the pump's steered sources weighted by their duty, edge noise from the gate at its threshold over the real slew.
     - Not built yet: the random-jitter estimate.
   * - J3
     - serious
     - With spread on and V_B pinned, the loop's tracking of the triangle leaves a 70 to 110 ps trapezoid in the band, and fb minus ref carries the divider's own dither, so neither is random jitter.
     - Two stepped runs, with the MASH and with an exact fractional divider, whose difference in the oscillator's phase is the MASH's jitter; the tracking error printed as its own figure.
     - Not built yet: the random-jitter estimate (``jitter_spread_ps``).
   * - J4
     - serious
     - The model's only nonlinearity was the pump's current mismatch, with no static offset, no divider delay by modulus and a C2 without the varactors and the pump, so a spur budget from it read back its assumptions.
     - A detector-and-pump sweep of skew from −0.7 to +0.7 ns in 20 ps steps at the lock point with V_B on its floor, at three corners with the ``pfdcp`` bench's ten mismatch samples (``benches/blocks/skew_sweep.sp``), the fb delay by modulus from the divider circuit and C2 measured at ctrl, all measured by the ``model`` bench and taken by the model as tables (``model/loop.py``).
     - The ``model`` bench at every corner and the project row ``spread_spur`` (built, missed, listed with its figure in ``signoff/pending``), and ``tests/test_spur_budget.py``, which loads each generated table in ``tests/cases`` and checks the model's charge, its fb delay and the spur read on cases with a known answer.
   * - J5
     - serious
     - Twenty to fifty kicks 50 ns apart in one serial run cost 45 to 130 core-minutes, and kicks packed 3 ns apart fold each kick's tail into the next reading.
     - About 20 kicks over three kicked copies beside one unkicked twin in one deck, started first in CI, with the README's CPU table.
     - Not built yet: the random-jitter estimate.
   * - F1
     - moderate
     - fb stopped for 5 µs in lock: in acquisition the next window held no fb edge, the sequencer stepped from the searched code to the farther neighbour and relocked there 17.6 µs later.
     - The lock detector flags a stall when its fb count has not moved for 8 reference cycles. A stall keeps the code and retries acquisition, a search trial that saw it is counted again, and only a stall of 64 µs fails (``rtl/lock_detector.sv``, ``rtl/sequencer.sv``, ``rtl/bank_search.sv``).
     - ``logic`` case ``fb_stall_relock`` (built, met: lock_lost 2.04 µs after the stop, relock 16.4 µs after fb returned on the searched code), and the RTL testbench's stall checks in lock, in the search and past the timeout. Closed.
   * - F2
     - minor
     - The ``logic`` bench read its model parameters from an earlier run when an environment variable named one.
     - The switch is removed, so the bench always runs the model's block runs itself.
     - ``benches/logic.py`` and ``tests/test_logic_bench.py``, which fails if the bench or its cases read any variable other than the two the bench sets. Closed.
   * - F3
     - minor
     - Enable cleared after lock and set again: status kept calibration_done through the new bias wait, cal wait and search.
     - Clearing enable clears every status bit of the old calibration, as a restart does, and the status read hides them from the write's own edge (``rtl/sequencer.sv``, ``rtl/registers.sv``).
     - ``logic`` case ``enable_cycle`` (built, met: every read from the clear until cal falls shows the bits clear, then calibration_done and lock on the rule's code). Closed.
   * - F4
     - serious
     - The whole transistor ``lock`` run at slow never widened: UP led DN by 430 to 470 ps for a microsecond, V_B only decayed from 0.32 V, and the run ended at 92.3 ppm.
     - The start state is not the cause. At slow the controller ignores leads up to about 550 ps (the XOR's rise, the blanking and the NAND stack's slow pull on dthetab), so an acquisition error below that never charges C_BW. The lock bench now starts the controller from its own DC operating point, as the chip powers up. The circuit is not mended yet (failure notes, "The controller never widens at slow").
     - Project row ``controller_start`` of ``benches/blocks/controller_start.sp`` (built: met at typical and fast, missed at slow, in ``signoff/pending``), and the ``lock`` run at slow outside CI (97.03 ppm, 24.12 ps, ``wide`` never held). Open.
   * - F5
     - moderate
     - ``settle`` at ``slow_cold`` stopped at 57.5 ns with "Timestep too small" after 43 CPU-minutes.
     - The bench's 1 ns largest step let each early fb edge of the phase-domain oscillator fall inside one step, and a stage that failed restarted the analysis from zero. Steps of at most 100 ps, and an aborted stage ends the run (``benches/settle.py``).
     - ``settle`` at ``slow_cold`` (one ``signoff sim`` run, rows met: 0.196 ppm, 0.178 ps, 1398.6 ps; ``doc/crossing.md``), which ``make crossing`` runs. Closed.
   * - F6
     - serious
     - On a host about half as fast CI summed 486 core-minutes, ran past 105 minutes and timed out ``flow`` and ``frontend``.
     - Every bench's time limit is at least three times its CPU on the project's machine, the longest runs start first where the project orders them, the drawn blocks' configurations run beside the loop's faults, and repeated start-up work is cut.
     - The CI check of e68a5c0 on a clean clone (57 minutes 25 seconds of wall time and 328.8 core-minutes on this 8-core machine, against 62 minutes 41 seconds and 364.0 before, with the new benches in it), and the README's CPU table, from which every bench's limit is at least three times its largest run. No run was made on a slower host. The CI check of 820e978, with the same code on the same machine running 1.3 to 1.9 times slower, took 87 minutes 49 seconds, and four limits fell under three times their run (``ci_time_margin`` in ``signoff/pending``). Open.
