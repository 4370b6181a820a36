"""Cases of the logic bench, each a cocotb test that closes kentri_logic's loops around the model."""

import json
import math
import os
import traceback

import cocotb
import numpy as np

from harness import (BANK, CONTROL, ENABLE, FALLBACK, FRACTION, INTEGER, LOAD, RESTART, SPREAD_ON, STATUS, STEP,
                     Bench, CaseError, centre_ratio)
from kentri import spread
from model.parameters import LoopParameters
from model.tuning import bank_code, tunings

PARAMETERS = LoopParameters.from_json(os.environ["KENTRI_LOGIC_PARAMETERS"])
RESULTS = os.environ["KENTRI_LOGIC_RESULTS"]

WINDOW = 256
SPREAD_STEP = 587
SPREAD_HALF = 2000

# reset release to calibration_done: bias wait, cal wait and four trials of 16 + 1024 + 16 cycles come
# to 7605, and the rest covers the synchronisers
SEARCH_LIMIT = 8500
ACQUIRE_TIMEOUT = 8000
LOCK_LIMIT = ACQUIRE_TIMEOUT

# cycles from cal's rise to the first count
CAL_WAIT = 3125

# a mode change must reach the fb domain within this many reference cycles
STROBE_LIMIT = 16

# R4: the loop counts as settled once every fb edge lies within this of its reference edge, one a cycle
SETTLED_ERROR = 2e-9
LOCK_WINDOWS = 9

PIN_BAND = 10e-3
STEADY_ERROR = 1e-3
SLIP_AT_LOSS = (2, 3)
LOSS_WINDOWS = 16
RELOCK_STEP = 17.5e6
RELOCK_TOLERANCE = 20e-6
RELOCK_HELD = 2e-6
RELOCK_RUN = 5000
REFERENCE_STOP = 20e-6
FB_STOP = 5e-6
# a stall in lock is a loss within two windows and the count's synchroniser
STALL_LOSS = 2 * 256 + 8
ENABLE_OFF = 3e-6
WATCHDOG_EDGES = 16
SPREAD_SETTLE = 1500
SPREAD_WINDOW = 1e-6
SPREAD_DEPTH = (0.45, 0.55)
RATIO_TOLERANCE = 100e-6

class Result:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.error = None
        self.history = []
        self.summary = None

    def check(self, condition, text):
        self.checks.append((bool(condition), text))
        return bool(condition)

    def require(self, condition, text):
        if not self.check(condition, text):
            raise CaseError(text)

    def figure(self, name, value, unit="", digits=3):
        shown = f"{value:.{digits}f}" if isinstance(value, float) else str(value)
        self.figures[name] = f"{shown} {unit}".strip()

    @property
    def passed(self):
        return self.error is None and bool(self.checks) and all(ok for ok, _ in self.checks)

    def reason(self):
        if self.error is not None:
            return self.error
        failed = [text for ok, text in self.checks if not ok]
        if failed:
            return "; ".join(failed)
        if not self.checks:
            return "no check ran"
        return self.summary or f"{len(self.checks)} checks met"

    def save(self):
        entry = {"name": self.name, "passed": self.passed, "reason": self.reason(), "figures": self.figures,
                 "checks": [[ok, text] for ok, text in self.checks], "history": self.history}
        with open(RESULTS, "a") as file:
            file.write(json.dumps(entry) + "\n")


def case(function):
    """Register a case as a cocotb test. A case that raises is a miss, never a skip."""
    async def test(dut):
        result = Result(function.__name__)
        benches = []
        try:
            await function(dut, result, benches)
        except CaseError as error:
            result.error = str(error)
        except Exception as error:
            result.error = f"{type(error).__name__}: {error}"
            result.history.extend(traceback.format_exc().splitlines()[-6:])
        if benches and not result.passed:
            result.history.extend(benches[-1].history())
        result.save()
        assert result.passed, result.reason()

    test.__name__ = function.__name__
    test.__qualname__ = function.__name__
    return cocotb.test(name=function.__name__)(test)


# expectations from the model's parameters

def vmid_frequency(params, code):
    return float(tunings(params)[code](params.centre))


def highest_frequency(params, code):
    return float(np.max(tunings(params)[code].frequency))


def lowest_frequency(params, code):
    return float(np.min(tunings(params)[code].frequency))


def with_reference(params, f_ref):
    return params if f_ref is None else params.replace(f_ref=f_ref)


def shifted(params, offset):
    """The parameters as the bank search sees them with the oscillator moved by offset."""
    tuning = {code: {"ctrl": curve["ctrl"], "frequency": [value + offset for value in curve["frequency"]]}
              for code, curve in params.tuning.items()}
    return params.replace(tuning=tuning)


def search_frequency(params, integer=14, fraction=0, step=SPREAD_STEP, spread=False):
    return 2 * centre_ratio(integer, fraction, step, spread) * params.f_ref


# common sequences

async def start(dut, result, benches, f_ref=None, control=ENABLE, skew=0.0, ctrl_at_cal=None):
    params = with_reference(PARAMETERS, f_ref)
    bench = Bench(dut, params, code=0, skew=skew)
    bench.ctrl_at_cal = ctrl_at_cal
    benches.append(bench)
    await bench.reset()
    if control != ENABLE:
        await bench.write(CONTROL, control)
    return bench


async def search(bench, result, expected):
    """Wait for the end of the bank search and compare its code with the rule's."""
    taken = await bench.until(lambda state: state["status"].calibration_done or state["status"].calibration_failed,
                              SEARCH_LIMIT)
    result.require(taken is not None, f"no calibration_done within {SEARCH_LIMIT} cycles of reset")
    code = bench.state["bank"]
    result.figure("search_end_cycle", bench.cycle)
    result.figure("search_code", code)
    result.figure("rule_code", expected)
    result.check(code == expected, f"search ended on code {code}, the rule gives {expected}")
    return code


async def acquire(bench, result, limit=LOCK_LIMIT):
    start = bench.cycle
    taken = await bench.until(lambda state: state["status"].locked, limit)
    result.require(taken is not None, f"no lock within {limit} cycles of cycle {start}")
    result.figure("lock_cycle", bench.cycle)
    result.figure("acquire_us", (bench.cycle - start) * bench.period * 1e6, "us")
    return bench.cycle


async def lock_up(dut, result, benches, f_ref=None, control=ENABLE, skew=0.0, ctrl_at_cal=None):
    bench = await start(dut, result, benches, f_ref=f_ref, control=control, skew=skew, ctrl_at_cal=ctrl_at_cal)
    spread = bool(control & SPREAD_ON)
    expected = bank_code(bench.params, search_frequency(bench.params, spread=spread))
    await search(bench, result, expected)
    result.check(not bench.state["status"].calibration_failed, "calibration_failed is set after the search")
    await acquire(bench, result)
    return bench, expected


def end_code(bench, result, expected):
    code = bench.state["bank"]
    result.figure("end_code", code)
    result.check(code == expected, f"ends on code {code}, expected {expected}")


def held_lock(bench, result, since, text):
    """locked held and lock_lost clear on every cycle since the given trace index."""
    lost = [(cycle, shown["status"]) for cycle, _, shown in bench.trace[since:]
            if "locked" not in shown["status"].split(",") or "lock_lost" in shown["status"].split(",")]
    result.check(not lost, f"{text}: status {lost[0][1]} at cycle {lost[0][0]}" if lost else text)


def mean_frequency(bench, cycles):
    return float(np.mean(bench.recorded("frequency")[-cycles:]))


# calibration and lock

@case
async def lock_adaptive(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    result.check(bench.state["status"].calibration_done, "calibration_done is clear in lock")
    result.check(not bench.state["cal"], "cal is high in lock")
    result.check(not bench.state["fallback"], "V_B is pinned in adaptive mode without spread")
    offset = bench.loop.vb - bench.params.vb_floor
    result.figure("vb_above_floor_mv", offset * 1e3, "mV")
    result.check(abs(offset) <= PIN_BAND, f"V_B sits {offset * 1e3:.1f} mV above the floor at lock")
    result.figure("ctrl_v", bench.loop.ctrl, "V")
    end_code(bench, result, expected)
    result.summary = f"locked on code {expected} as the rule gives, V_B on its floor"


@case
async def lock_fallback(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches, control=ENABLE | FALLBACK)
    result.check(bench.state["status"].calibration_done, "calibration_done is clear in lock")
    result.check(bench.state["fallback"], "fallback is low in fallback mode")
    result.figure("vb_above_floor_mv", (bench.loop.vb - bench.params.vb_floor) * 1e3, "mV")
    end_code(bench, result, expected)
    result.summary = f"locked in fallback on code {expected} as the rule gives"


# R3: targets near a code and near the middle between codes

async def target_case(dut, result, benches, direction, share):
    params = PARAMETERS
    centre = bank_code(params)
    neighbour = centre - 1 if direction > 0 else centre + 1
    result.require(neighbour in params.tuning, f"code {centre} has no neighbour on that side")
    here, there = vmid_frequency(params, centre), vmid_frequency(params, neighbour)
    target = here + share * (there - here)
    result.figure("target_ghz", target / 1e9, "GHz", digits=4)
    bench, expected = await lock_up(dut, result, benches, f_ref=target / params.ratio)
    result.figure("f_ref_mhz", bench.params.f_ref / 1e6, "MHz", digits=4)
    end_code(bench, result, expected)
    result.summary = f"target {share} of a step towards code {neighbour}, searched and locked on code {expected}"


@case
async def target_faster_tenth(dut, result, benches):
    await target_case(dut, result, benches, +1, 0.1)


@case
async def target_faster_nine_tenths(dut, result, benches):
    await target_case(dut, result, benches, +1, 0.9)


@case
async def target_slower_tenth(dut, result, benches):
    await target_case(dut, result, benches, -1, 0.1)


@case
async def target_slower_nine_tenths(dut, result, benches):
    await target_case(dut, result, benches, -1, 0.9)


# V2: ctrl far from vmid when cal is asserted

async def cal_from(dut, result, benches, ctrl):
    bench = await start(dut, result, benches, ctrl_at_cal=ctrl)
    rise = []

    def watch(state):
        if state["cal"] and not rise:
            rise.append(bench.cycle)
        elif rise and bench.cycle == rise[0] + CAL_WAIT:
            result.figure("ctrl_at_first_count_v", bench.loop.ctrl, "V", digits=4)

    bench.hooks.append(watch)
    expected = bank_code(bench.params)
    await search(bench, result, expected)
    await acquire(bench, result)
    end_code(bench, result, expected)
    result.summary = f"from {ctrl:.1f} V the search ends on the centre code {expected}"


@case
async def cal_from_0v(dut, result, benches):
    await cal_from(dut, result, benches, 0.0)


@case
async def cal_from_1v(dut, result, benches):
    await cal_from(dut, result, benches, 1.0)


# V4: a search two codes off, the acquisition timeout and the one-code step

@case
async def search_two_codes_off(dut, result, benches):
    params = PARAMETERS
    code = bank_code(params)
    result.require(code + 2 in params.tuning, f"code {code} has no code two above it")

    # target a quarter step below the centre code, and run the oscillator two steps fast during the search
    target = vmid_frequency(params, code) - 0.25 * (vmid_frequency(params, code) - vmid_frequency(params, code + 1))
    offset = vmid_frequency(params, code) - vmid_frequency(params, code + 2)
    placed = with_reference(params, target / params.ratio)
    searched = bank_code(shifted(placed, offset), target)
    result.figure("target_ghz", target / 1e9, "GHz", digits=4)
    result.figure("search_offset_mhz", offset / 1e6, "MHz")
    result.require(highest_frequency(placed, searched) < target,
                   f"code {searched} reaches the target, so no timeout can follow")
    result.require(searched - 1 in params.tuning and highest_frequency(placed, searched - 1) > target,
                   f"code {searched - 1} does not reach the target")

    bench = await start(dut, result, benches, f_ref=target / params.ratio)
    phase = {"search": False, "released": False}

    def oscillator(state):
        if state["cal"] and not phase["released"]:
            phase["search"] = True
            bench.loop.frequency_offset = offset
        elif phase["search"] and not state["cal"]:
            phase["released"] = True
            bench.loop.frequency_offset = 0.0

    bench.hooks.append(oscillator)
    await search(bench, result, searched)
    release = bench.cycle
    stepped = await bench.until(lambda state: state["bank"] != searched or state["status"].locked
                                or state["status"].calibration_failed, ACQUIRE_TIMEOUT + WINDOW)
    result.require(stepped is not None, f"code {searched} held for {ACQUIRE_TIMEOUT + WINDOW} cycles with no step")
    result.check(not bench.state["status"].locked, f"locked on code {searched}, which cannot reach the target")
    result.figure("step_after_cycles", bench.cycle - release)
    result.check(abs(bench.cycle - release - ACQUIRE_TIMEOUT) <= WINDOW,
                 f"the code stepped {bench.cycle - release} cycles after the search, the timeout is {ACQUIRE_TIMEOUT}")
    result.check(bench.state["bank"] == searched - 1, f"stepped to code {bench.state['bank']}, not {searched - 1}")
    await acquire(bench, result)
    result.check(not bench.state["status"].calibration_failed, "calibration_failed is set after the step")
    end_code(bench, result, searched - 1)
    result.summary = f"searched code {searched}, timed out, stepped and locked on code {searched - 1}"


# V4, C2: calibration that cannot succeed

async def cannot_succeed(dut, result, benches, f_ref=None, integer=14):
    bench = await start(dut, result, benches, f_ref=f_ref)
    if integer != 14:
        await bench.write_word(integer)
    target = search_frequency(bench.params, integer=integer)
    expected = bank_code(bench.params, target)
    result.figure("target_ghz", target / 1e9, "GHz")
    await search(bench, result, expected)
    failed = await bench.until(lambda state: state["status"].calibration_failed, 2 * ACQUIRE_TIMEOUT + 2 * WINDOW)
    result.require(failed is not None, "no calibration_failed within two acquisition timeouts of the search")
    result.figure("failed_after_search_cycles", failed)
    mark = len(bench.trace)
    await bench.run(2 * WINDOW)
    held = [shown for _, _, shown in bench.trace[mark:]]
    result.check(all(shown["cal"] for shown in held) and bench.state["cal"], "cal is released after the failure")
    result.check(all("calibration_failed" in shown["status"] for shown in held), "calibration_failed clears")
    result.check(not any("locked" in shown["status"].split(",") for _, _, shown in bench.trace), "locked was set")
    end_code(bench, result, expected)
    result.summary = f"calibration_failed with cal held on code {expected}"
    return bench


@case
async def fail_slow_reference(dut, result, benches):
    f_ref = 140e6
    reach = highest_frequency(PARAMETERS, 0)
    result.figure("code0_top_ghz", reach / 1e9, "GHz")
    result.require(PARAMETERS.ratio * f_ref > reach, "code 0 reaches 28 times 140 MHz")
    await cannot_succeed(dut, result, benches, f_ref=f_ref)


@case
async def fail_integer_12(dut, result, benches):
    low = lowest_frequency(PARAMETERS, 7)
    result.figure("code7_bottom_ghz", low / 1e9, "GHz")
    result.require(24 * PARAMETERS.f_ref < low, "code 7 reaches 24 times the reference")
    await cannot_succeed(dut, result, benches, integer=12)


# R4: spread on, fb skewed against refclk

async def spread_skew(dut, result, benches, skew):
    bench = await start(dut, result, benches, control=ENABLE | SPREAD_ON, skew=skew)
    expected = bank_code(bench.params, search_frequency(bench.params, spread=True))
    await search(bench, result, expected)
    bench.start_record()
    first = bench.cycle
    await acquire(bench, result)
    locked = bench.cycle - first
    edges = bench.recorded("edges")[:locked]
    errors = bench.recorded("error")[:locked]
    unsettled = np.nonzero((edges != 1) | (errors > SETTLED_ERROR))[0]
    settled = int(unsettled[-1]) + 1 if unsettled.size else 0
    windows = (locked - settled) / WINDOW
    result.figure("settled_cycle", first + settled)
    result.figure("lock_windows_after_settling", windows, digits=2)
    result.check(windows <= LOCK_WINDOWS, f"lock came {windows:.2f} windows after the loop settled")

    pinned = await bench.until(lambda state: state["fallback"], STROBE_LIMIT)
    result.check(pinned is not None, f"V_B is not pinned within {STROBE_LIMIT} cycles of lock")
    await bench.run(WINDOW)
    offset = bench.loop.vb - bench.params.vb_floor
    result.figure("vb_above_floor_mv", offset * 1e3, "mV")
    result.check(abs(offset) <= PIN_BAND, f"V_B sits {offset * 1e3:.1f} mV from the floor a window after lock")
    result.check(bench.state["fallback"] and bench.state["status"].locked, "pin or lock lost a window after lock")
    end_code(bench, result, expected)
    result.summary = f"locked {windows:.2f} windows after settling with fb {skew * 1e9:+.0f} ns, V_B pinned"


@case
async def spread_skew_minus_1ns(dut, result, benches):
    await spread_skew(dut, result, benches, -1e-9)


@case
async def spread_skew_0ns(dut, result, benches):
    await spread_skew(dut, result, benches, 0.0)


@case
async def spread_skew_plus_1ns(dut, result, benches):
    await spread_skew(dut, result, benches, 1e-9)


# S2: a steady error below 1/256 after lock

@case
async def steady_error_loss(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)

    # cal in the model holds ctrl at vmid, so the loop cannot take out the 0.1%. ctrl starts there, and
    # the offset moves the oscillator to 0.1% fast in one step.
    loop = bench.loop
    target = search_frequency(bench.params)
    bench.forced = {"cal": True}
    loop.ctrl = loop.c1 = loop.varactor = bench.params.centre
    loop.frequency_offset = (1 + STEADY_ERROR) * target - vmid_frequency(bench.params, bench.state["bank"])
    start = bench.cycle
    bench.start_record()
    lost = await bench.until(lambda state: state["status"].lock_lost or not state["status"].locked,
                             LOSS_WINDOWS * WINDOW)
    result.require(lost is not None, f"no loss of lock within {LOSS_WINDOWS} windows of a 0.1% error")
    result.figure("loss_after_windows", (bench.cycle - start) / WINDOW, digits=2)

    # fb edges gained on the reference from the error's start to the loss; the sum must reach 2
    slip = int(bench.recorded("edges").sum()) - len(bench.recorded("edges"))
    result.figure("slip_at_loss", slip)
    result.check(SLIP_AT_LOSS[0] <= slip <= SLIP_AT_LOSS[1],
                 f"loss declared after a slip of {slip} fb edges, the detector's sum reaches 2")
    await bench.run(2)
    status = bench.state["status"]
    result.check(status.lock_lost and not status.locked, f"status reads {status} after the loss")
    end_code(bench, result, expected)
    result.summary = f"loss of lock declared at a slip of {slip} fb edges"


# V1, R6: spread depth with V_B pinned

@case
async def spread_depth(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches, control=ENABLE | SPREAD_ON)
    pinned = await bench.until(lambda state: state["fallback"], STROBE_LIMIT)
    result.check(pinned is not None, f"V_B is not pinned within {STROBE_LIMIT} cycles of lock")
    mark = len(bench.trace)
    await bench.run(SPREAD_SETTLE)
    bench.start_record()
    average = int(math.ceil(SPREAD_WINDOW * bench.params.f_ref))
    await bench.run(2 * SPREAD_HALF + average + 1)
    figures = spread.spread_depth(bench.recorded("time"), bench.recorded("frequency"), 2 * SPREAD_HALF * bench.period,
                           window=SPREAD_WINDOW)
    depth = 100 * figures.depth
    result.figure("spread_depth_pct", depth, "%", digits=4)
    result.check(SPREAD_DEPTH[0] <= depth <= SPREAD_DEPTH[1], f"spread depth {depth:.4f}% outside 0.45 to 0.55%")
    offset = float(np.max(np.abs(bench.recorded("vb") - bench.params.vb_floor)))
    result.figure("vb_from_floor_max_mv", offset * 1e3, "mV")
    result.check(offset <= PIN_BAND, f"V_B strays {offset * 1e3:.1f} mV from the floor during the spread")
    held_lock(bench, result, mark, "lock held over the spread")
    end_code(bench, result, expected)
    result.summary = f"depth {depth:.4f}% with V_B pinned and lock held"


# P1: spread_on set and cleared in lock, then a 17.5 MHz step

@case
async def spread_toggle_step(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    mark = len(bench.trace)
    await bench.write(CONTROL, ENABLE | SPREAD_ON)
    pinned = await bench.until(lambda state: state["fallback"], STROBE_LIMIT)
    result.check(pinned is not None, f"V_B is not pinned within {STROBE_LIMIT} cycles of spread_on")
    await bench.run(2 * SPREAD_HALF)
    offset = bench.loop.vb - bench.params.vb_floor
    result.figure("vb_above_floor_spread_mv", offset * 1e3, "mV")
    result.check(abs(offset) <= PIN_BAND, f"V_B sits {offset * 1e3:.1f} mV from the floor with spread on")

    await bench.write(CONTROL, ENABLE)
    released = await bench.until(lambda state: not state["fallback"], STROBE_LIMIT)
    result.check(released is not None, f"the pin holds {STROBE_LIMIT} cycles after spread_on is cleared")

    # with spread off and 14.0 loaded the MASH must sit idle at sel = 2
    selects = []
    bench.edge_watch = lambda edge: selects.append(int(bench.dut.sel.value))
    await bench.run(2 * WINDOW)
    bench.edge_watch = None
    moved = sorted(set(selects) - {2})
    result.check(not moved, f"sel takes {moved} besides 2 over two windows after spread_on is cleared "
                            f"({len(selects) - selects.count(2)} of {len(selects)} fb edges)")
    held_lock(bench, result, mark, "lock held through spread_on set and cleared")

    bench.start_record()
    bench.loop.frequency_offset = RELOCK_STEP
    step = bench.cycle
    await bench.run(RELOCK_RUN)
    vb = bench.recorded("vb")
    result.figure("vb_peak_v", float(vb.max()), "V")
    result.check(vb.max() >= bench.params.wide_on and bench.recorded("wide").any(),
                 f"V_B peaks at {vb.max():.3f} V, under the wide threshold {bench.params.wide_on:.3f} V")

    # the relock must finish: 20 ppm held over the last 2 us, and V_B back on its floor
    frequency = bench.recorded("frequency")
    outside = np.nonzero(np.abs(frequency / search_frequency(bench.params) - 1) > RELOCK_TOLERANCE)[0]
    settled = (outside[-1] + 1) if outside.size else 0
    result.figure("relock_us", settled * bench.period * 1e6, "us")
    result.check(len(frequency) - settled >= RELOCK_HELD * bench.params.f_ref,
                 f"the output is not within 20 ppm over the last 2 us of {RELOCK_RUN} cycles after the step")
    offset = bench.loop.vb - bench.params.vb_floor
    result.figure("vb_above_floor_end_mv", offset * 1e3, "mV")
    result.check(abs(offset) <= PIN_BAND, f"V_B ends {offset * 1e3:.1f} mV above the floor")
    result.check(bench.state["status"].locked, f"not locked {bench.cycle - step} cycles after the step")
    end_code(bench, result, expected)
    result.summary = "pin set and released in lock, MASH idle after, adaptive relock back to the floor"


# P2: the reference stops for 20 us in lock

async def reference_stop(dut, result, benches, control):
    bench, expected = await lock_up(dut, result, benches, control=control)
    await bench.run(WINDOW)
    code = bench.state["bank"]
    mark = len(bench.trace)
    seen = []

    def watch(edge):
        dut = bench.dut
        status = int(dut.reg_rdata.value) if dut.reg_rdata.value.is_resolvable else -1
        seen.append((int(dut.cal.value), int(dut.fallback.value), status))

    bench.reference = False
    bench.edge_watch = watch
    await bench.run(round(REFERENCE_STOP / bench.period))
    bench.edge_watch = None
    bench.reference = True
    returned = bench.cycle

    # ref_lost (bit 4) set, locked (bit 0) clear, cal and the pin high
    caught = [index + 1 for index, (cal, fallback, status) in enumerate(seen)
              if cal and fallback and status >= 0 and status & 0x10 and not status & 0x01]
    result.require(seen, "no fb edge while the reference was stopped")
    result.figure("watchdog_fb_edges", caught[0] if caught else "never")
    result.check(caught and caught[0] <= WATCHDOG_EDGES,
                 f"ref_lost, cal and the pin came at fb edge {caught[0] if caught else 'never'}, "
                 f"the limit is {WATCHDOG_EDGES}")
    result.check(caught and all(cal and fallback for cal, fallback, _ in seen[caught[0] - 1:]),
                 "cal or the pin dropped while the reference was stopped")

    relocked = await bench.until(lambda state: state["status"].locked, ACQUIRE_TIMEOUT)
    result.require(relocked is not None, f"no relock within {ACQUIRE_TIMEOUT} cycles of the reference's return")
    result.figure("relock_after_return_us", relocked * bench.period * 1e6, "us")
    release = next((cycle for cycle, _, shown in bench.trace[mark:] if cycle >= returned and not shown["cal"]), None)
    if release is not None:
        result.figure("cal_release_after_return_cycles", release - returned)
    codes = sorted({shown["bank"] for _, _, shown in bench.trace[mark:]})
    result.check(codes == [code], f"the bank moved through {codes} (a search) after the stop")
    result.check(bench.state["status"].ref_lost, "ref_lost is not held after the return")
    end_code(bench, result, expected)
    result.summary = f"watchdog at fb edge {caught[0]}, relocked on code {code} without a search"


@case
async def reference_stop_spread(dut, result, benches):
    await reference_stop(dut, result, benches, ENABLE | SPREAD_ON)


@case
async def reference_stop_plain(dut, result, benches):
    await reference_stop(dut, result, benches, ENABLE)


# F1: the divider stalls for 5 us in lock

@case
async def fb_stall_relock(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    await bench.run(WINDOW)
    mark = len(bench.trace)
    stop = bench.cycle
    bench.stop_fb()
    await bench.run(round(FB_STOP / bench.period))
    status = bench.status()
    result.check(status.lock_lost and not status.locked and not status.calibration_failed,
                 f"status reads {status} after {FB_STOP * 1e6:.0f} us without fb")
    lost = next((cycle for cycle, _, shown in bench.trace[mark:] if "lock_lost" in shown["status"].split(",")), None)
    if lost is not None:
        result.figure("loss_after_stop_us", (lost - stop) * bench.period * 1e6, "us")
        result.check(lost - stop <= STALL_LOSS, f"lock_lost came {lost - stop} cycles after fb stopped")
    else:
        result.check(False, "lock_lost never set in the stall")

    bench.start_fb()
    relocked = await bench.until(lambda state: state["status"].locked, ACQUIRE_TIMEOUT)
    result.require(relocked is not None, f"no relock within {ACQUIRE_TIMEOUT} cycles of fb's return")
    result.figure("relock_after_return_us", relocked * bench.period * 1e6, "us")
    relock = len(bench.trace) - 1
    await bench.run(4 * WINDOW)

    after = bench.trace[mark:]
    codes = sorted({shown["bank"] for _, _, shown in after})
    result.check(codes == [expected], f"the bank went through {codes} after the stall, the searched code is {expected}")
    result.check(not any(shown["cal"] for _, _, shown in after), "cal rose after the stall (a new search)")
    failed = [cycle for cycle, _, shown in after if "calibration_failed" in shown["status"].split(",")]
    result.check(not failed, f"calibration_failed at cycle {failed[0]}" if failed else "calibration_failed")
    unlocked = [cycle for cycle, _, shown in bench.trace[relock:] if "locked" not in shown["status"].split(",")]
    result.check(not unlocked, f"lock dropped at cycle {unlocked[0]} after the relock" if unlocked
                 else "lock held after the relock")
    status = bench.status()
    result.check(status.locked and status.lock_lost and status.calibration_done,
                 f"status reads {status} four windows after the relock")
    end_code(bench, result, expected)
    result.summary = f"lock_lost in the stall, relocked on code {expected} {relocked} cycles after fb returned"


# F3: enable cleared in lock and set again

@case
async def enable_cycle(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    await bench.run(WINDOW)
    seen = []
    bench.hooks.append(lambda state: seen.append((bench.cycle, state["status"])))
    await bench.write(CONTROL, 0)
    cleared = bench.cycle
    await bench.run(round(ENABLE_OFF / bench.period))
    result.check(not bench.state["en"] and not bench.state["cal"],
                 f"en {bench.state['en']} and cal {bench.state['cal']} with enable clear")
    await bench.write(CONTROL, ENABLE)
    enabled = bench.cycle

    # the search ends when cal falls after having risen
    rise = await bench.until(lambda state: state["cal"], 2 * WINDOW)
    result.require(rise is not None, f"cal did not rise within {2 * WINDOW} cycles of enable")
    fall = await bench.until(lambda state: not state["cal"], SEARCH_LIMIT)
    result.require(fall is not None, f"cal still high {SEARCH_LIMIT} cycles after it rose")
    end = bench.cycle - 1
    result.figure("search_end_after_enable_cycles", end - enabled)

    # every read from the clear to the end of the search; the port reads nothing on the cycle after a
    # write, so the first read after the clear is on the next one
    before = [(cycle, status) for cycle, status in seen if cleared < cycle < end and status.word & 0x1F]
    result.check(not before, f"status reads {before[0][1]} at cycle {before[0][0]}, between the clear at "
                             f"{cleared} and the search's end at {end}" if before
                 else "status clear from the clear to the end of the search")
    result.check(any(cycle == cleared + 1 for cycle, _ in seen), "no status read on the cycle after the clear")
    result.check(end - enabled >= 256 + CAL_WAIT + 3 * (1024 + 16),
                 f"the search ended {end - enabled} cycles after enable, too soon for a bias wait, cal wait "
                 f"and three counts")
    status = bench.status()
    result.check(status.calibration_done, f"status reads {status} as the search ends")
    code = bench.state["bank"]
    result.figure("search_code", code)
    result.check(code == expected, f"the new search ended on code {code}, the rule gives {expected}")

    await acquire(bench, result)
    status = bench.status()
    result.check(status.calibration_done and not status.lock_lost and not status.calibration_failed,
                 f"status reads {status} in lock")
    end_code(bench, result, expected)
    result.summary = f"status clear from the clear until the new search ended, then locked on code {expected}"


# P7: a new ratio through the shadow registers and the load

@case
async def ratio_load(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    mark = len(bench.trace)
    fraction = round(0.93 * (1 << 24))
    await bench.write(INTEGER, 13)
    shadow = await bench.read(INTEGER)
    result.check(shadow == 14, f"integer reads {shadow} before the load, the word in use is 14")
    for index, address in enumerate(FRACTION):
        await bench.write(address, fraction >> (8 * index) & 0xFF)
    await bench.write(LOAD, 0)
    word = [await bench.read(address) for address in (INTEGER, *FRACTION)]
    expected_word = [13, fraction & 0xFF, fraction >> 8 & 0xFF, fraction >> 16]
    result.check(word == expected_word, f"registers 3 to 6 read {word} after the load, not {expected_word}")
    result.check(not bench.state["status"].word_refused, "13.93 was refused")
    bench.start_record()
    await bench.run(ACQUIRE_TIMEOUT // 2)
    held_lock(bench, result, mark, "lock held through the new ratio")
    ratio = mean_frequency(bench, 2000) / bench.params.f_ref
    result.figure("output_ratio", ratio, digits=5)
    result.check(abs(ratio / (2 * (13 + fraction / (1 << 24))) - 1) <= RATIO_TOLERANCE,
                 f"output runs at {ratio:.5f} times the reference")
    end_code(bench, result, expected)
    result.summary = "13.93 loaded in lock without loss of lock"


# fallback written in lock

@case
async def fallback_toggle(dut, result, benches):
    bench, expected = await lock_up(dut, result, benches)
    mark = len(bench.trace)
    await bench.write(CONTROL, ENABLE | FALLBACK)
    pinned = await bench.until(lambda state: state["fallback"], STROBE_LIMIT)
    result.check(pinned is not None, f"fallback is not pinned within {STROBE_LIMIT} cycles")
    await bench.run(4 * WINDOW)
    offset = bench.loop.vb - bench.params.vb_floor
    result.figure("vb_above_floor_mv", offset * 1e3, "mV")
    result.check(abs(offset) <= PIN_BAND, f"V_B sits {offset * 1e3:.1f} mV from the floor in fallback")
    await bench.write(CONTROL, ENABLE)
    released = await bench.until(lambda state: not state["fallback"], STROBE_LIMIT)
    result.check(released is not None, f"the pin holds {STROBE_LIMIT} cycles after fallback is cleared")
    await bench.run(8 * WINDOW)
    held_lock(bench, result, mark, "lock held through fallback set and cleared")
    end_code(bench, result, expected)
    result.summary = "fallback set and cleared in lock without loss of lock"


# C3: writes that must change nothing or be refused

@case
async def bad_writes(dut, result, benches):
    bench = await start(dut, result, benches)

    # unused addresses
    before = [await bench.read(address) for address in range(10)]
    for address in range(10, 16):
        await bench.write(address, 0xFF)
    after = [await bench.read(address) for address in range(16)]
    result.check(after[:10] == before, f"registers 0 to 9 read {after[:10]} after unused writes, {before} before")
    result.check(after[10:] == [0] * 6, f"unused addresses read {after[10:]}")

    # integer 13 alone is accepted, and spread_on after it is refused
    await bench.write_word(13)
    integer = await bench.read(INTEGER)
    status = await bench.read(STATUS)
    result.check(integer == 13 and not status & 0x20, f"integer 13 with spread off reads {integer}, status {status:#04x}")
    await bench.write(CONTROL, ENABLE | SPREAD_ON)
    control = await bench.read(CONTROL)
    status = await bench.read(STATUS)
    result.check(not control & SPREAD_ON, f"spread_on was taken with integer 13 (control reads {control:#04x})")
    result.check(status & 0x20, f"word_refused is clear after spread_on with integer 13 (status {status:#04x})")

    # back to 14 with spread on, then a step of 8389
    await bench.write(CONTROL, ENABLE | RESTART)
    status = await bench.read(STATUS)
    result.check(not status & 0x20, f"restart leaves word_refused set (status {status:#04x})")
    await bench.write_word(14)
    await bench.write(CONTROL, ENABLE | SPREAD_ON)
    control = await bench.read(CONTROL)
    result.check(control & SPREAD_ON, f"spread_on with 14.0 was refused (control reads {control:#04x})")
    await bench.write(STEP[0], 8389 & 0xFF)
    await bench.write(STEP[1], 8389 >> 8)
    await bench.write(LOAD, 0)
    step = [await bench.read(address) for address in STEP]
    status = await bench.read(STATUS)
    result.check(step == [SPREAD_STEP & 0xFF, SPREAD_STEP >> 8], f"the step reads {step} after a refused 8389")
    result.check(status & 0x20, f"word_refused is clear after a step of 8389 (status {status:#04x})")
    result.figure("writes_done_cycle", bench.cycle)

    # the loop still calibrates on the word in use
    expected = bank_code(bench.params, search_frequency(bench.params, spread=True))
    await search(bench, result, expected)
    await acquire(bench, result)
    bank = await bench.read(BANK)
    result.check(bank == expected, f"the bank register reads {bank}, the rule gives {expected}")
    end_code(bench, result, expected)
    result.summary = "unused writes ignored, 13 with spread and a step of 8389 refused, then locked"
