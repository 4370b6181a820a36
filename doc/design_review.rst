Design review
=============

The plan was reviewed against the specification before design work began, and a second reading of the plan added three cases later (S1 to S3). Each finding below has a failing case, a fix or the reason for none, and the test or run that covers it. Where that test or run is not built yet, the table says so, and the item stands in ``signoff/pending``.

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
     - ``model`` rows ``relock_adaptive`` at slow and ``phase_margin_fallback`` at fast, and a model test over Kvco ±20%, R and C ±10% and pump current ±10%. Not built yet (no model).
   * - R2
     - serious
     - A bank of 3.26 to 3.74 GHz at typical misses 3.5875 GHz at slow and 3.4125 GHz at fast, and 1.4 steps of tuning a code leave 2 to 12% overlap.
     - The bank spans at least 3.21 to 3.79 GHz at typical, and each code tunes over at least 1.8 steps.
     - ``vco`` rows ``range_low``, ``range_high``, ``bank_overlap`` and ``kvco_bound`` at all three corners (built). The crossing runs are not built yet.
   * - R3
     - serious
     - A three-step binary search can end a whole step from the target, ctrl rails and the sequencer hangs in acquisition.
     - A fourth count keeps the nearer bracketing code, counts run over 1024 cycles, the search aims at the spread's centre, and an acquisition timeout steps the code once and then sets calibration_failed.
     - ``logic`` bench cases with the target at 0.1 and 0.9 of a step in both directions, and a settling run from the searched code. Not built yet (no logic).
   * - R4
     - serious
     - With spread on, fb edges dithered by up to ±571 ps land on the refclk edges that close the lock detector's windows, so lock takes about 1 ms.
     - Count windows close on the falling edge of refclk.
     - ``logic`` bench case with dithered fb at skews of −1 to +1 ns. Not built yet.
   * - R5
     - serious
     - A 2 µs lock run reads 22 to 28 ppm, and a run long enough passes the default 30-minute bench limit.
     - The lock bench runs 2.2 µs in adaptive mode, presets ctrl from its own open-loop oscillator run, starts from power-up, has ``minutes = 60``, and prints its device count and CPU time.
     - ``signoff sim signoff/kentri.toml lock --corner typical`` (built; figures in the README).
   * - R6
     - serious
     - An 8-bit spread step register cannot hold 587, so the depth is 0.22%.
     - 4-bit register address and a 16-bit step in registers 7 and 8.
     - ``logic`` reset test and a spread case through the model. Not built yet.
   * - R7
     - minor
     - The fb domain was to be timed at 8 ns, but fb runs at 6.0 ns during acquisition at the fast corner.
     - The flow times fb at 6.0 ns.
     - ``flow`` slack rows. Not built yet.
   * - R8
     - minor
     - No transistor run changed sel, so the modulus counter's switching was never simulated.
     - A divider bench steps N through 12 to 16, and the power bench runs in lock with spread on.
     - ``divider`` bench, row ``divider_counts`` at all three corners (built). The power bench is not built yet.
   * - R9
     - minor
     - The MASH adds 1.3 to 1.5 ps with spread on in fallback, and CI with fault reruns takes about 350 core-minutes.
     - Budgets corrected.
     - ``model`` row ``random_jitter_spread`` (not built yet) and one timed CI run.
   * - R10
     - minor
     - A per-cycle maximum minus minimum of the output frequency reads 0.56% for a 0.4998% triangle, because the MASH moves single cycles.
     - Spread depth is read from the frequency averaged over at least 1 µs.
     - Spread measurement tests with a triangle plus MASH-like noise of known size. Not built yet.
   * - S1
     - serious
     - After the bank search at −40 °C, heating to 125 °C moves the tank about 70 MHz, and a code that tunes only ±60 MHz around vmid runs ctrl out of its window.
     - Each code tunes over about twice the plan's range (Kvco of 480 to 640 MHz/V at vmid, so ±100 to ±160 MHz around vmid), and the pump currents are scaled down in proportion. Simulated, the drift of one code from −40 to 125 °C is about 40 MHz rather than 70 MHz.
     - Project row ``temperature_hold`` of the ``drift`` bench (built): the code chosen at either end of the temperature range must still reach 3.4825 and 3.5 GHz within the window at the other end, at all three corners.
   * - S2
     - serious
     - A steady error below 1/256 (for example 0.29%) never makes two windows of 256 reference cycles differ by 2, so loss of lock is never declared.
     - The lock detector accumulates the signed difference of fb and refclk counts from the moment of lock and declares loss at ±2, without clearing it each window.
     - A ``logic`` bench case with a steady 0.1% error. Not built yet (the rule is written into the pending item ``lock_detector_drift``).
   * - S3
     - serious
     - The lock run ends at 2.2 µs, before V_B has fallen and ``wide`` has dropped, so a controller that stays wide, or a filter switch that disturbs ctrl when it opens, still passes.
     - The settling run must continue until ``wide`` has fallen and V_B is at its floor, judge the last 32 cycles after that, and fail if either never happens.
     - ``settle`` bench at every corner. Not built yet (the rule is written into the pending item ``settle_return_to_floor``). The lock bench prints V_B and ``wide`` at its end for the record, and judges nothing on them.
