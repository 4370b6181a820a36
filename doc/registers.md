# Kentri logic

The logic in `rtl/` starts the loop, picks the oscillator bank code, watches the lock and drives the divider. It runs on two clocks. The registers, the sequencer, the bank search and the lock detector run on `refclk`. The triangle, the MASH, the V_B pin and the reference watchdog run on `fb`, because the modulus must change just after the divider's own edge. The two clocks are unrelated until the loop locks, so every signal between them goes through a synchroniser or a handshake, described under Clock domains below.

| Module | Clock | Function |
|---|---|---|
| `kentri_logic` | both | Top level, reset synchronisers, settings handshake, V_B pin and reference watchdog |
| `registers` | refclk | Register port, shadow word and word guard |
| `sequencer` | refclk | Bias wait, cal wait, search, acquisition, lock, relock and failure |
| `bank_search` | refclk | Binary search over the bank code, then the nearer of the bracketing pair |
| `lock_detector` | fb and refclk | Gray counter of fb edges, count windows, lock, loss of lock and the stall flag |
| `triangle` | fb | Spread ramp of the divider word |
| `mash2` | fb | MASH 1-1, sel = N - 12 |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `refclk` | in | 1 | 125 MHz reference |
| `fb` | in | 1 | Divider output, 125 MHz in lock |
| `rst_n` | in | 1 | Asynchronous reset, active low, released through a two-flop synchroniser in each domain |
| `reg_addr` | in | 4 | Register address |
| `reg_wdata` | in | 8 | Write data |
| `reg_write` | in | 1 | Write strobe, taken on the rising edge of refclk |
| `reg_rdata` | out | 8 | Combinational read of `reg_addr` |
| `en` | out | 1 | Bias enable |
| `cal` | out | 1 | The pump ties ctrl to vmid |
| `bank` | out | 3 | Bank code, a higher code runs slower |
| `fallback` | out | 1 | V_B pin level into bandwidth_control |
| `sel` | out | 3 | Divider modulus N - 12, changes just after fb rises |

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 spread_on, 2 fallback, 3 bank_manual, 4 restart | 0x01 | read and write, restart reads 0 |
| 1 | bank | 2:0 manual code on write, code in use on read | 0x00 | read and write |
| 2 | status | 0 locked, 1 lock_lost, 2 calibration_failed, 3 calibration_done, 4 ref_lost, 5 word_refused | 0x00 | read only |
| 3 | integer | 4:0 integer part of N | 0x0E (14) | shadow on write, word in use on read |
| 4, 5, 6 | fraction | bits 7:0, 15:8 and 23:16 of the 24-bit fraction | 0x00 | shadow on write, word in use on read |
| 7, 8 | spread step | bits 7:0 and 15:8 of the triangle step | 0x4B, 0x02 (587) | shadow on write, step in use on read |
| 9 | load | any write loads the shadow word | 0x00 | write only, reads 0 |
| 10 to 15 | unused | | 0x00 | writes are ignored, reads give 0 |

lock_lost, ref_lost and word_refused are sticky. Writing control with restart set clears every status bit and starts again from the bias wait with en held high. Clearing enable drops en, returns the sequencer to its idle state and clears every status bit of the old calibration (locked, lock_lost, calibration_failed, calibration_done and ref_lost), so a host that sets enable again and polls for calibration_done only sees it once the new search has ended. word_refused reports a write, not a calibration, and only a restart clears it. The sequencer drops these bits one cycle after the write, and the status read hides locked, lock_lost, calibration_failed and calibration_done from the write's own edge on, so no read after the write shows them. ref_lost, which also carries the watchdog's live flag, is not hidden and clears with the sequencer a cycle later.

The status bits locked and ref_lost also take the watchdog's flag from the fb domain, so a read with refclk stopped shows ref_lost set and locked clear. That flag reaches the read data and cal without a synchroniser, so those two status bits are asynchronous to refclk and a host should read status twice before acting on a change of either. The flow bounds these paths at 4 ns and checks no hold on them.

The manual code is taken when the cal wait ends with bank_manual set, in place of the search. A later write to register 1 takes effect at the next calibration. During a search, register 1 reads the code under trial.

### Loading a divider word

Integer, fraction and step are written into shadow registers, which cannot be read. A write to address 9 moves all three into use at once, so the divider never sees half of a new word (going from 14.0 to 13.93 never passes through 13.0 or 14.93). For example, 13.93 with the default step is loaded by writing 0x0D to address 3, then 0x7B, 0x14 and 0xEE to addresses 4 to 6, then anything to address 9.

### Word guard

The guard makes sure that the MASH never asks the divider for a modulus outside 12 to 16. It runs at every load, on the shadow word and the present spread_on, and at every control write that changes spread_on, on the word in use and the new spread_on. A refused load leaves the word in use as it was, a refused spread_on change keeps the old spread_on (the rest of that control write is taken), and either sets word_refused. The guard's verdicts on the shadow word are registered every cycle to keep its adders off the write path, so a load and a spread_on change both take effect one cycle after their write. Since both wait the same cycle, writes on consecutive cycles are still judged in the order written (a load followed at once by spread_on judges spread_on on the new word).

With W = integer + fraction / 2^24, the ranges that the guard checks are these.

| Mode | Moduli the MASH asks for | Accepted when |
|---|---|---|
| spread off, fraction 0 | the integer alone | 12 <= integer <= 16 |
| spread off, fraction not 0 | integer - 1 to integer + 2 | 13 <= integer <= 14 |
| spread on | floor(B) - 1 to floor(T) + 2, with T = W - 2^-24 and B = T - 2000 * step / 2^24 | floor(B) >= 13 and floor(T) <= 14 |

Integer 13 with fraction 0 is accepted with spread off, and a spread_on written after it is refused, because the triangle would take the word down to 12.93 and the MASH would ask for 11. With spread on, a step of 8389 with integer 14 is refused, since 2000 steps take the bottom below 13.0, while 8388 is accepted. With spread off the step never reaches the MASH, so the guard takes a step of 8389 there and refuses the spread_on that would use it.

## Sequencer

All times below are counted in reference cycles of 8 ns.

| State | en | cal | Bank code | Leaves when | To |
|---|---|---|---|---|---|
| Idle | 0 | 0 | last | enable is set | Bias wait |
| any | | | | enable is cleared, status cleared | Idle |
| Bias wait | 1 | 0 | last | 256 cycles have passed | Cal wait |
| Cal wait | 1 | 1 | last | 3125 cycles (25 µs) have passed | Search, or Acquire with bank_manual |
| Search | 1 | 1 | trial | the search ends, calibration_done is set | Acquire |
| | | | | fb stalled for 8000 cycles | Failed |
| Acquire | 1 | 0 | searched | 8 windows count exactly 256 | Locked |
| | | | | timeout, first time | Acquire on the neighbouring code |
| | | | | timeout, second time, or no neighbour | Failed |
| | | | | fb stalled for 8000 cycles | Failed |
| Locked | 1 | 0 | searched | loss of lock, or the reference returns | Acquire |
| | | | | second loss within 8000 cycles of the first | Cal wait |
| Failed | 1 | 1 | kept | a load, or a restart | Cal wait, or Bias wait |

The cal wait lets ctrl settle at vmid (τ near 3 µs) before the first count, because a count started with ctrl still near 0 V reads about one code step low.

### Bank search

Each trial sets a code, waits 16 cycles, counts fb edges over 1024 cycles and then watches the stall flag for 16 more cycles before it uses the count (see Stalled fb below). The target is 1024 counts, and since a higher code runs slower, a code that counts at least 1024 is kept. Three trials (4, then 2 or 6, then an odd code) leave c, the highest code that counts at least 1024, together with the count of c + 1. We keep whichever of c and c + 1 counts nearer 1024, and c on a tie. When no trial was kept, code 0 has not been counted yet, so it is counted once more. If it counts less than 1024 too, no code reaches the target and the result is 0. If every trial was kept, the result is 7. A search takes 3 or 4 trials of 1056 cycles, about 25 to 34 µs.

For example, at typical code 2 counting 1035 and code 3 counting 1014 give c = 2, and since 1035 + 1014 is 2049, above 2048, the search keeps code 3.

With spread on, the triangle is held at its centre, T - 1000 * step / 2^24, during the cal wait and the search, so the counts still aim at 1024. A load or a spread_on change accepted during the search starts the search again, because the target has moved, and so does a return of the reference.

### Acquisition and lock

On entering Acquire, cal falls and the lock detector starts its windows. The detector counts fb in windows of 256 cycles and declares lock after 8 consecutive windows that each count exactly 256, so lock takes 2048 cycles at best.

Acquisition times out 8000 cycles (64 µs) after it starts. The window errors (count - 256) are summed over the attempt, and their sign picks the neighbour. When fb counted more than the reference, the oscillator is fast and we step to code + 1, and when it counted less we step to code - 1. The next timeout, or a timeout with no neighbour in that direction (or a zero sum), holds cal high, keeps the code and sets calibration_failed. A load or a restart clears the failure and recalibrates.

From lock on, the signed window errors are summed without clearing, and loss of lock is declared when the sum reaches +2 or -2. A steady error of 0.1% (0.256 counts a window) is therefore caught after about 8 windows, which no single window would show. On a loss, lock_lost is set, locked clears and acquisition starts again from the present code. A second loss within 8000 cycles of the first sends the sequencer back to the cal wait and a new search.

### Stalled fb

A count with no fb edge at all means that the divider or the oscillator has stopped. It says nothing about the bank code, so it is never read as a slow oscillator. The lock detector flags fb as stalled when its sampled count has not moved for 8 reference cycles. A running fb is never slower than about 90 MHz and moves the count at least every second cycle, so the flag only rises on a real stop, about 11 cycles after the last fb edge.

In acquisition a stall holds the lock detector cleared and drops the window errors summed so far, and the sequencer keeps its code. When fb runs again, acquisition starts afresh on the same code with a full timeout, so a stall never makes the sequencer step to a neighbour. In the search, a trial whose count or the 16 cycles after it saw the flag is counted again on the same code, so neither the partial count as fb stops nor the one as it returns is used. In both states a stall that lasts 8000 cycles (64 µs) fails the calibration: cal is held, the code is kept and calibration_failed is set.

A stall in lock first shows as a loss of lock, within two windows (the window it falls in reads low). For example, with fb stopped for 5 µs in lock, lock_lost is set about 2 µs into the stop, acquisition holds through the rest of it and then relocks on the searched code.

## MASH

The MASH runs only with spread on or a fraction other than 0. On an integer word with spread off its accumulators are held at zero and sel gives the integer alone, so the residue that the triangle leaves behind when spread is cleared cannot keep dithering the divider.

## V_B pin

The fallback output is

    fallback = fallback bit | (spread_on & locked) | reference missing

evaluated on every fb cycle from the settings that the last strobe brought over, so it is a level, not a pulse. With spread on the pin is set once lock is declared and released on loss of lock. The third term is the watchdog's present flag rather than the sticky ref_lost bit, so the pin lets go when the reference returns and the relock runs in adaptive mode.

## Reference watchdog

The watchdog runs on fb. The reference side steps a 2-bit Gray count on every refclk edge, and the fb side counts fb cycles since it last saw that count change. A single toggle would not do, because with fb dithered across the refclk edge (skew and MASH) two successive fb samples can lie two reference edges apart, and a toggle then reads no change at all. With the count, two fb cycles in a row without a change cannot happen while the reference runs. After 16 fb cycles without a change (including the three cycles of its synchroniser and edge detector) it flags the reference as missing. It then asserts cal and the V_B pin, and the status reads show ref_lost set and locked clear, all without refclk. The flag is only dropped once the reference side has seen it, so every stop is reported. When refclk returns, the reference side sets the sticky ref_lost, clears locked and restarts acquisition from the present code, without a new search.

## Clock domains

fb is counted in its own domain by a 12-bit Gray counter. The reference side samples it on the falling edge of refclk through two flops and converts it to binary. In lock every fb edge lies near a rising refclk edge, moved by at most 571 ps by the MASH, so the falling edge, 4 ns away, always reads a settled count and every window reads the same. Before lock the first flop can go metastable, and the Gray code keeps the sample within one edge whichever way it settles.

Settings reach the fb domain as one bundle: the word, the triangle's centre, the step, spread_on, the centre hold, the fallback bit, locked and a flag that marks a new load. The reference side copies the bundle into a holding register and toggles a request, and it changes neither until the fb side has acknowledged. The fb side synchronises the request through two flops, captures the whole bundle on one fb edge and returns the toggle as its acknowledgement. That capture is the strobe at which a mode change takes effect, three to five fb cycles after the write. Writing fallback, spread_on or a new word while locked therefore changes the pin or the divider word at one fb edge and does not by itself lose lock.

### Triangle

With spread on, the triangle starts one LSB below the loaded word, T = W - 2^-24, and steps down by the step on every fb cycle for 2000 cycles to B, then back up for 2000. That is one period of 4000 reference cycles, 31.25 kHz. The MASH takes the integer part and fraction of the present value. With the default word 14.0 and step 587, the MASH sees 13.99999994 down to 13.930 and back, and asks for moduli 12 to 15. Because the ramp starts at the word itself, setting spread_on in lock does not step the divider ratio. Clearing it returns the word at once. During the cal wait and the search the triangle is held at its centre, and on release it carries on down from there.

With spread off the loaded word goes straight to the MASH, so 14.0 gives sel = 2 on every cycle with the MASH idle.

## Tests

| Target | Testbench | What it checks |
|---|---|---|
| `make rtl-test` | `tests/rtl/mash2_tb.sv` | MASH against its integer model |
| | `tests/rtl/logic_tb.sv` | Register port and unused addresses, guard refusals (also on back-to-back writes), atomic load, search result against a frequency-per-code table, lock after 8 windows, lock held with fb dithered across the reference edge, loss of lock on a steady 0.1% error, spread corners and pin, watchdog, a 5 µs stall of fb in lock (relock on the same code), status cleared from the write that clears enable until the next search ends, a 16 µs stall during the search, a stall past the timeout (failure on the same code), acquisition timeout and step |
| `make reset-test` | `tests/rtl/reset_tb.sv` | No unknown bit on any output through reset and release with both clocks running, every register's reset value, and no stall flag with fb running |
| `make synth-check` | | The logic reads and maps in Yosys |

The closed-loop cases around the model are in the `logic` bench.
