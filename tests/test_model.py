import itertools
import json
import math
import pathlib

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from model import LoopParameters, Loop, figures, phase_step_response, relock_time
from model.tuning import SEARCH_CYCLES, Tuning, bank_code, search_codes, search_counts
from model.divider import SPREAD_BOTTOM, SPREAD_CENTRE, SPREAD_HALF, SPREAD_STEP, FRACTION_ONE, Mash, Triangle
from model.linear import linear_figures, lock_kvco, margins, mode_settings, open_loop
from model.runs import cycle_frequencies, settled_loop, spread_depth_pct, spread_run
from model.sizing import scaled

CASES = pathlib.Path(__file__).parent / "cases"
F_OUT = 3.5e9

# the code that the bank search ends on for each parameter set, spread off and on
SEARCHED_CODES = {"nominal": 3, "typical": 3, "slow": 2, "fast": 4}


@pytest.fixture(scope="module")
def nominal():
    return LoopParameters.from_json(CASES / "nominal_parameters.json")


def parameter_set(name):
    if name == "nominal":
        return LoopParameters.from_json(CASES / "nominal_parameters.json")
    return LoopParameters.from_json(CASES / f"parameters_{name}.json")


# parameter file

def test_parameters_round_trip(nominal, tmp_path):
    path = tmp_path / "parameters.json"
    nominal.to_json(path)
    assert LoopParameters.from_json(path) == nominal
    assert set(json.loads(path.read_text())["tuning"]) == {str(code) for code in range(8)}


def test_a_file_without_the_limits_loads_with_their_defaults(nominal):
    data = nominal.as_dict()
    for name in ("pin_tau", "out_levels", "up_scale", "dn_scale", "vmid", "cal_resistance"):
        del data[name]
    older = LoopParameters(**data)
    assert older.pin_tau == 0 and older.cal_resistance == 0 and older.out_levels == []
    assert older.centre == pytest.approx(np.mean(nominal.window))

    # cal then sets ctrl at vmid in one cycle
    loop = Loop(older, 3, fallback=True, ctrl=0.0)
    loop.step(cal=True)
    assert loop.ctrl == loop.c1 == older.centre

    # and ctrl stops at the supply, under a reference that code 0 cannot reach
    beyond = older.replace(f_ref=(older.tuning[0]["frequency"][-1] + 20e6) / older.ratio)
    loop = Loop(beyond, 0, fallback=True, ctrl=older.vdd - 0.02)
    ctrl = []
    for _ in range(100):
        loop.step()
        ctrl.append(loop.ctrl)
    assert max(ctrl) <= older.vdd
    assert max(ctrl) == pytest.approx(older.vdd, abs=1e-3)


@pytest.mark.parametrize("damage", ["short_curve", "falling_ctrl", "nan", "levels", "pin_tau", "scale_lengths",
                                    "falling_out_levels", "vmid"])
def test_unusable_parameters_are_refused(nominal, damage):
    data = nominal.as_dict()
    if damage == "short_curve":
        data["tuning"]["3"] = {"ctrl": [0.3, 0.5, 0.7], "frequency": [3.4e9, 3.5e9, 3.6e9]}
    elif damage == "falling_ctrl":
        data["tuning"]["3"]["ctrl"] = data["tuning"]["3"]["ctrl"][::-1]
    elif damage == "nan":
        data["c1"] = math.nan
    elif damage == "levels":
        data["wide_on"] = data["vb_floor"] - 0.05
    elif damage == "pin_tau":
        data["pin_tau"] = -1e-9
    elif damage == "scale_lengths":
        data["up_scale"] = data["up_scale"][:-1]
    elif damage == "falling_out_levels":
        data["out_levels"] = data["out_levels"][::-1]
    elif damage == "vmid":
        data["vmid"] = data["window"][1] + 0.1
    with pytest.raises(ValueError):
        LoopParameters(**data)


# tuning

def test_a_curve_is_flat_beyond_its_measured_points(nominal):
    curve = nominal.tuning[3]
    tuning = Tuning(curve["ctrl"], curve["frequency"])
    assert tuning([0.0, 0.1, curve["ctrl"][0]]) == pytest.approx([curve["frequency"][0]] * 3, rel=1e-12)
    assert tuning([curve["ctrl"][-1], 1.0, 1.2]) == pytest.approx([curve["frequency"][-1]] * 3, rel=1e-12)
    assert tuning(0.57) == pytest.approx(np.interp(0.57, curve["ctrl"], curve["frequency"]), rel=1e-12)

    # a frequency past the end points has no ctrl, only an estimate for ranking codes
    beyond = curve["frequency"][-1] + 10e6
    with pytest.raises(ValueError):
        tuning.ctrl_for(beyond)
    assert tuning.ctrl_estimate(beyond) == pytest.approx(curve["ctrl"][-1] + 10e6 / tuning.slopes[-1])


@pytest.mark.parametrize("name", list(SEARCHED_CODES))
@pytest.mark.parametrize("spread", [False, True])
def test_the_bank_code_is_the_nearer_of_the_bracketing_pair(name, spread):
    params = parameter_set(name)
    target = (SPREAD_CENTRE if spread else params.ratio) * params.f_ref
    counts = search_counts(params, target)
    code = bank_code(params, target)
    codes = sorted(counts)
    assert np.all(np.diff([counts[each] for each in codes]) < 0)

    # the pair around the target, and the code of all eight whose count lies nearest it
    low = max(each for each in codes if counts[each] >= SEARCH_CYCLES)
    assert code in (low, low + 1)
    assert counts[low + 1] < SEARCH_CYCLES
    nearest = min(codes, key=lambda each: (abs(counts[each] - SEARCH_CYCLES), each))
    assert code == nearest
    assert code == SEARCHED_CODES[name]


def test_the_model_runs_the_searched_code():
    # at slow the code whose ctrl for 3.5 GHz lies nearest vmid is 1, while the search keeps 2
    slow = parameter_set("slow")
    assert search_codes(slow) == [1, 2, 3]
    assert settled_loop(slow, "fallback", F_OUT).code == 2
    tuning = Tuning(slow.tuning[2]["ctrl"], slow.tuning[2]["frequency"])
    assert lock_kvco(slow) == tuning.slope(tuning.ctrl_for(F_OUT))


def test_a_target_beyond_the_bank_ends_on_the_outer_code(nominal):
    top = nominal.tuning[0]["frequency"][-1]
    bottom = nominal.tuning[7]["frequency"][0]
    assert bank_code(nominal, 2 * top) == 0
    assert bank_code(nominal, bottom / 2) == 7
    assert search_codes(nominal, 2 * top) == [0, 1]


# linear loop

def textbook(current, resistance, c1, c2, kvco, ratio):
    """Unity-gain frequency (Hz) and phase margin (deg) of the continuous type-II loop with one pole."""
    total, series = c1 + c2, c1 * c2 / (c1 + c2)

    def gain(omega):
        return (current * kvco / ratio * math.hypot(1, omega * resistance * c1)
                / (omega ** 2 * total * math.hypot(1, omega * resistance * series)))

    crossover = brentq(lambda omega: math.log(gain(omega)), 1e4, 1e9)
    margin = math.degrees(math.atan(crossover * resistance * c1) - math.atan(crossover * resistance * series))
    return crossover / (2 * math.pi), margin


@pytest.mark.parametrize("current, resistance, kvco", [(26e-6, 8e3, 410e6), (19e-6, 8e3, 300e6),
                                                        (130e-6, 4.2e3, 250e6)])
def test_linear_loop_matches_the_textbook_type_two_loop(nominal, current, resistance, kvco):
    params = nominal.replace(fast_gain_ratio=1.0)
    bandwidth, margin = margins(open_loop(params, current, resistance, kvco))
    expected_bandwidth, expected_margin = textbook(current, resistance, params.c1, params.c2, kvco, params.ratio)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.03)
    assert margin == pytest.approx(expected_margin, rel=0.03)


def test_more_kvco_gives_more_bandwidth(nominal):
    low = linear_figures(scaled(nominal, kvco=0.8))
    high = linear_figures(scaled(nominal, kvco=1.2))
    assert high["bw_fallback_mhz"] > low["bw_fallback_mhz"] * 1.3
    assert high["bw_adaptive_mhz"] > low["bw_adaptive_mhz"] * 1.3


def flattened_bottom(params, code):
    data = params.as_dict()
    curve = data["tuning"][str(code)]
    frequency = np.array(curve["frequency"])
    frequency[0] = frequency[1] - 0.3 * (frequency[1] - frequency[0])
    curve["frequency"] = frequency.tolist()
    return LoopParameters(**data)


def test_the_worst_margin_comes_from_the_flattest_segment_of_a_searched_code(nominal):
    # code 3 holds 3.5 GHz at the window centre, so the search can leave the loop on 2, 3 or 4
    assert search_codes(nominal) == [2, 3, 4]
    reference = linear_figures(nominal)["pm_fallback_deg"]
    assert linear_figures(flattened_bottom(nominal, 4))["pm_fallback_deg"] < reference - 2
    assert linear_figures(flattened_bottom(nominal, 7))["pm_fallback_deg"] == pytest.approx(reference)


# divider word

def test_mash_gives_the_mean_of_a_constant_fraction():
    mash = Mash()
    fraction = int(0.37 * FRACTION_ONE)
    moduli = np.array([mash.next(13, fraction) for _ in range(1 << 14)])
    assert moduli.mean() == pytest.approx(13 + fraction / FRACTION_ONE, abs=3 / len(moduli))
    assert set(moduli) <= {12, 13, 14, 15}
    assert {12, 15} & set(moduli)


def test_mash_without_a_fraction_is_integer():
    mash = Mash()
    assert {mash.next(14, 0) for _ in range(100)} == {14}


def test_triangle_runs_from_the_top_down_and_back():
    triangle = Triangle(position=SPREAD_HALF)
    fractions = []
    for _ in range(2 * SPREAD_HALF):
        fractions.append(triangle.fraction)
        triangle.advance()
    fractions = np.array(fractions)
    assert fractions[0] == FRACTION_ONE - 1
    assert fractions.min() == SPREAD_BOTTOM
    assert np.all(np.abs(np.diff(fractions)) == SPREAD_STEP)
    assert 2 * (fractions.max() - fractions.min()) / FRACTION_ONE / 28 == pytest.approx(0.004998, abs=1e-6)


def test_a_constant_fraction_gives_the_right_mean_ratio(nominal):
    fraction = int(0.37 * FRACTION_ONE)
    ratio = 2 * (13 + fraction / FRACTION_ONE)
    loop = settled_loop(nominal, "fallback", ratio * nominal.f_ref, integer=13, fraction=fraction)
    cycle_frequencies(loop, 800)
    times, frequencies = cycle_frequencies(loop, 1024)
    assert frequencies.mean() / nominal.f_ref == pytest.approx(ratio, rel=2e-6)


# stepped loop

def test_a_loop_started_in_lock_stays_there(nominal):
    loop = settled_loop(nominal, "fallback", F_OUT)
    errors = [loop.step() - cycle / nominal.f_ref for cycle in range(50)]
    assert np.max(np.abs(errors)) < 1e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_the_loop_pulls_a_phase_error_in_with_the_right_sign(nominal, sign):
    loop = Loop(nominal, 3, fallback=True, ctrl=0.57, phase_error=sign * 300e-12)
    loop.step()
    first = loop.phase_error
    assert first == pytest.approx(sign * 300e-12, abs=2e-12)
    for _ in range(5):
        loop.step()
    assert 0 < sign * loop.phase_error < sign * first
    assert sign * (loop.ctrl - 0.57) > 0


def test_a_large_error_raises_vb_to_the_clamp_and_it_falls_back(nominal):
    loop = Loop(nominal, 3, fallback=False, ctrl=0.57, phase_error=1.2e-9)
    trace = []
    for _ in range(2000):
        loop.step()
        trace.append((loop.vb, loop.wide))
    vb = np.array([level for level, _ in trace])
    wide = np.array([flag for _, flag in trace])
    rise = np.argmax(vb >= nominal.vb_clamp - 1e-3)
    assert 0 < rise < 0.2e-6 * nominal.f_ref
    assert wide[rise]
    assert vb[-1] < nominal.vb_floor + 0.005
    assert not wide[-1]

    # wide is released only once V_B has fallen to wide_off
    release = np.nonzero(wide[:-1] & ~wide[1:])[0][-1] + 1
    assert vb[release] <= nominal.wide_off < vb[release - 1]


def test_the_pin_settles_vb_through_its_time_constant(nominal):
    params = nominal.replace(pin_tau=50e-9)
    loop = Loop(params, 3, fallback=False, ctrl=0.57, vb=params.vb_clamp)
    assert loop.wide
    loop.step(fallback=True)
    assert loop.vb - params.vb_floor == pytest.approx(
        (params.vb_clamp - params.vb_floor) * math.exp(-1 / (params.f_ref * params.pin_tau)), rel=1e-9)
    assert loop.vb - params.vb_floor > 0.010

    settled = params.pin_tau * math.log((params.vb_clamp - params.vb_floor) / 0.010) + 1 / params.f_ref
    for _ in range(math.ceil(settled * params.f_ref) - 1):
        loop.step()
    assert loop.vb - params.vb_floor < 0.010
    assert not loop.wide


def test_fallback_pins_vb_at_the_floor(nominal):
    loop = Loop(nominal, 3, fallback=True, ctrl=0.57, phase_error=1.2e-9)
    for _ in range(100):
        loop.step()
        assert loop.vb == nominal.vb_floor and not loop.wide


def test_the_pump_current_falls_away_with_its_headroom(nominal):
    loop = Loop(nominal, 3, fallback=True, ctrl=0.95)
    floor_current = float(np.interp(nominal.vb_floor, nominal.pump_vb, nominal.pump_up))
    loop.up = True
    assert loop._pump_current() == pytest.approx(0.25 * floor_current)
    assert loop._pump_current(0.57) == pytest.approx(floor_current)
    assert loop._pump_current(1.1) == 0
    loop.up, loop.dn = False, True
    assert loop._pump_current(0.1) == pytest.approx(-0.3 * floor_current)
    assert loop._pump_current(0.0) == 0
    assert (loop.ctrl_bottom, loop.ctrl_top) == pytest.approx((0.05, 1.0))


@pytest.mark.parametrize("code, offset", [(0, 20e6), (7, -20e6)])
def test_a_reference_beyond_the_bank_never_locks_and_leaves_ctrl_at_the_rail(nominal, code, offset):
    curve = nominal.tuning[code]
    reach = curve["frequency"][-1] if offset > 0 else curve["frequency"][0]
    target = reach + offset
    params = nominal.replace(f_ref=target / nominal.ratio)
    loop = Loop(params, code)
    rail = loop.ctrl_top if offset > 0 else loop.ctrl_bottom
    cycles = int(20e-6 * params.f_ref)
    ctrl = np.empty(cycles)
    frequency = np.empty(cycles)
    for index in range(cycles):
        frequency[index] = cycle_frequencies(loop, 1)[1][0]
        ctrl[index] = loop.ctrl

    # the oscillator stays short of the target all along, and ctrl sits at the rail without passing it
    assert np.all(np.sign(offset) * (target - frequency) > 10e6)
    last = ctrl[-int(1e-6 * params.f_ref):]
    assert np.all(np.sign(offset) * (rail - ctrl) >= -1e-9)
    assert abs(last.mean() - rail) < 0.010
    assert np.min(np.abs(last - rail)) < 0.005


@pytest.mark.parametrize("start", [0.0, 1.0])
def test_cal_charges_ctrl_through_its_network(nominal, start):
    p = nominal
    network = np.array([[-(1 / p.cal_resistance + 1 / p.r_filter) / p.c2, 1 / (p.r_filter * p.c2)],
                        [1 / (p.r_filter * p.c1), -1 / (p.r_filter * p.c1)]])
    slow = -1 / np.linalg.eigvals(network).max()
    settled = slow * math.log(abs(p.vmid - start) / 1e-3)

    loop = Loop(p, 3, fallback=True, ctrl=start)
    trace = []
    while loop.time < settled:
        loop.step(cal=True)
        trace.append((loop.time, loop.ctrl, len(loop.fb_edges)))
    times, ctrl, edges = np.array(trace).T
    assert abs(ctrl[-1] - p.vmid) < 1e-3
    assert abs(np.interp(0.8 * settled, times, ctrl) - p.vmid) > 1e-3
    assert np.all(np.sign(p.vmid - start) * np.diff(ctrl) > 0)

    # the oscillator starts far off, so some cycles have no fb edge or two
    assert (0 if start < p.vmid else 2) in edges


# the logic bench's cycle of fb edges

def run_cycle(loop, moduli=None, **changes):
    """One cycle driven as the logic bench drives it, sending a modulus from `moduli` (None for the
    model's own MASH) at each fb edge."""
    edges = []
    cycle = loop.edges(**changes)
    try:
        edge = next(cycle)
        while True:
            edges.append(edge)
            edge = cycle.send(None if moduli is None else moduli(loop))
    except StopIteration:
        pass
    return edges


def whole_state(loop):
    return dict(loop.state(), cycle=loop.cycle, time=loop.time, phase=loop.phase, target=loop.target,
                dtheta=loop.dtheta, up=loop.up, dn=loop.dn, reset_at=loop.reset_at, last_fb=loop.last_fb,
                mash=dict(vars(loop.mash)), triangle=loop.triangle.position)


@pytest.mark.parametrize("offset, count", [(0.01, 1034), (-0.01, 1014)])
def test_a_loop_held_off_frequency_counts_every_fb_edge(nominal, offset, count):
    loop = Loop(nominal, 3, fallback=True)
    loop.frequency_offset = (1 + offset) * F_OUT - loop.frequency()
    per_cycle = [len(run_cycle(loop, cal=True)) for _ in range(SEARCH_CYCLES)]
    assert abs(sum(per_cycle) - count) <= 1
    if offset > 0:
        assert max(per_cycle) == 2
    else:
        assert min(per_cycle) == 0
    assert loop.ctrl == pytest.approx(nominal.vmid, abs=1e-9)


def test_a_left_out_reference_edge_gives_no_up_pulse(nominal):
    loop = settled_loop(nominal, "fallback", F_OUT)
    for _ in range(5):
        loop.step()
    seen = []
    detector = loop._detector

    def recorded(*args, **options):
        detector(*args, **options)
        seen.append(loop.up)

    loop._detector = recorded
    loop.step()
    assert any(seen)

    seen.clear()
    ctrl = loop.ctrl
    edges = run_cycle(loop, reference=False)
    assert len(edges) == 1 and seen
    assert not any(seen)
    assert loop.dn and loop.ctrl < ctrl

    # the next reference edge raises UP against the DN still held, and the detector resets
    seen.clear()
    loop.step()
    assert any(seen)
    assert loop.reset_at is None and not loop.up


@pytest.mark.parametrize("modulus", [11, 17])
def test_a_sent_modulus_outside_the_divider_raises(nominal, modulus):
    loop = settled_loop(nominal, "fallback", F_OUT)
    cycle = loop.edges()
    next(cycle)
    with pytest.raises(ValueError, match=f"modulus {modulus}"):
        cycle.send(modulus)

    # the cycle stopped half way, so the loop refuses another
    with pytest.raises(RuntimeError):
        loop.step()


def test_a_word_whose_mash_needs_eleven_raises(nominal):
    fraction = int(0.1 * FRACTION_ONE)
    mash = Mash()
    first = next(index for index in itertools.count() if mash.next(12, fraction) == 11)
    loop = Loop(nominal, 3, fallback=True, integer=12, fraction=fraction)
    edges = 0
    with pytest.raises(ValueError, match="modulus 11"):
        for _ in range(100):
            for _ in loop.edges():
                edges += 1
    assert edges == first + 1


def test_the_edges_on_the_own_mash_match_the_step(nominal):
    starts = [settled_loop(nominal, "adaptive", F_OUT, spread=True, phase_error=0.9e-9) for _ in range(3)]
    stepped, sent_none, sent_twin = starts
    twin = Mash()

    def from_twin(loop):
        return twin.next(*loop.word())

    for _ in range(400):
        returned = stepped.step()
        none_edges = run_cycle(sent_none)
        twin_edges = run_cycle(sent_twin, from_twin)
        assert stepped.fb_edges == none_edges == twin_edges
        assert len(none_edges) == 1 and returned == none_edges[0]
        assert whole_state(stepped) == whole_state(sent_none)

        # a caller that sends the same moduli leaves the model's own MASH unclocked
        assert dict(whole_state(sent_twin), mash=None) == dict(whole_state(stepped), mash=None)
    assert vars(twin) == vars(stepped.mash)
    assert stepped.wide and stepped.triangle.position != SPREAD_HALF


def test_the_fast_gain_relaxes_to_the_dc_gain(nominal):
    loop = settled_loop(nominal, "fallback", F_OUT)
    before = loop.frequency()
    loop.ctrl += 0.01
    jump = loop.frequency() - before
    slope = 0.01 * (nominal.tuning[3]["frequency"][5] - nominal.tuning[3]["frequency"][4]) / 0.06
    assert jump == pytest.approx(nominal.fast_gain_ratio * slope, rel=1e-6)
    loop.varactor = loop.ctrl
    assert loop.frequency() - before == pytest.approx(slope, rel=1e-6)


def test_phase_step_response_starts_at_the_step_and_settles(nominal):
    state = {"code": 3, "ctrl": 0.57, "vb": nominal.vb_floor}
    response = phase_step_response(nominal, "fallback", state, 1e-9, 1000)
    assert response[0] == pytest.approx(-1e-9, abs=5e-12)
    assert abs(response[-1]) < 5e-12
    adaptive = phase_step_response(nominal, "adaptive", state, 1e-9, 1000)
    assert np.argmax(adaptive > -0.1e-9) < np.argmax(response > -0.1e-9)


def test_phase_step_response_keeps_the_measured_frequency_error(nominal):
    state = {"code": 3, "ctrl": 0.58, "vb": nominal.vb_floor, "frequency_error": 100e-6}
    response = phase_step_response(nominal, "fallback", state, 0.0, 3)

    # the fb period is short by the error, so fb edges come earlier each cycle
    drift = np.diff(response)
    assert drift == pytest.approx(-100e-6 / nominal.f_ref, rel=0.05)


# runs

def test_relock_is_faster_in_adaptive_mode(nominal):
    adaptive = relock_time(nominal, "adaptive")
    fallback = relock_time(nominal, "fallback")
    assert 0.3e-6 < adaptive < fallback < 20e-6


def test_adaptive_spread_pins_vb_once_locked(nominal, monkeypatch):
    import model.runs as runs
    loops = []
    original = runs.settled_loop

    def recorded(*args, **options):
        loops.append(original(*args, **options))
        return loops[-1]

    monkeypatch.setattr(runs, "settled_loop", recorded)
    spread_run(nominal, "adaptive", settle=100)
    loop = loops[0]
    assert loop.fallback and not loop.wide
    assert loop.vb == pytest.approx(nominal.vb_floor, abs=1e-6)


def test_spread_off_gives_zero_depth(nominal, monkeypatch):
    import model.runs as runs
    original = runs.settled_loop

    def spread_off(*args, **options):
        options["spread"] = False
        return original(*args, **options)

    monkeypatch.setattr(runs, "settled_loop", spread_off)
    assert spread_depth_pct(nominal, "fallback", code=3) < 1e-4


def test_nominal_figures(nominal):
    result = figures(nominal)
    print()
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    assert set(result) == {"pm_fallback_deg", "pm_adaptive_deg", "bw_fallback_mhz", "bw_adaptive_mhz",
                           "relock_adaptive_us", "relock_fallback_us", "spread_adaptive_pct",
                           "spread_fallback_pct"}
    assert result["spread_fallback_pct"] == pytest.approx(0.4998, abs=0.01)
    assert result["spread_adaptive_pct"] == pytest.approx(0.4998, abs=0.02)


# process sweep of the nominal set

def test_sweep_of_kvco_resistance_capacitance_and_current(nominal):
    worst = {"pm_fallback_deg": (math.inf, None), "bw_adaptive_mhz": (0.0, None), "relock_adaptive_us": (0.0, None)}
    for kvco, resistance, capacitance, current in itertools.product((0.8, 1.2), (0.9, 1.1), (0.9, 1.1), (0.9, 1.1)):
        corner = (kvco, resistance, capacitance, current)
        params = scaled(nominal, kvco=kvco, resistance=resistance, capacitance=capacitance, current=current)
        linear = linear_figures(params)
        relock = relock_time(params, "adaptive") * 1e6
        if linear["pm_fallback_deg"] < worst["pm_fallback_deg"][0]:
            worst["pm_fallback_deg"] = (linear["pm_fallback_deg"], corner)
        if linear["bw_adaptive_mhz"] > worst["bw_adaptive_mhz"][0]:
            worst["bw_adaptive_mhz"] = (linear["bw_adaptive_mhz"], corner)
        if relock > worst["relock_adaptive_us"][0]:
            worst["relock_adaptive_us"] = (relock, corner)

    print()
    for name, (value, corner) in worst.items():
        print(f"{name} = {value:.4g}  (Kvco, R, C, I scaled by {corner})")
    assert all(math.isfinite(value) for value, _ in worst.values())
    assert worst["pm_fallback_deg"][1][0] == 0.8
    assert worst["bw_adaptive_mhz"][1][0] == 1.2


def test_stepped_and_linear_loops_agree_on_a_small_step(nominal):
    current, resistance = mode_settings(nominal, "fallback")
    sampled = open_loop(nominal, current, resistance, lock_kvco(nominal))
    cycles = 400
    _, linear = control.step_response(control.feedback(1, sampled), T=np.arange(cycles) * sampled.dt)
    stepped = phase_step_response(nominal, "fallback", {"code": 3, "ctrl": 0.57}, 10e-12, cycles)
    assert np.max(np.abs(stepped + 10e-12 * linear)) < 0.01e-12
    assert stepped.max() > 1e-12


def test_a_loop_restarts_from_another_loop_state(nominal):
    first = Loop(nominal, 3, fallback=False, ctrl=0.57, phase_error=0.8e-9)
    for _ in range(30):
        first.step()
    state = first.state()
    following = []
    for _ in range(20):
        first.step()
        following.append(first.phase_error)

    # a state read after a step carries that step's error; the error set is that of the next step
    second = Loop(nominal, 2, fallback=False)
    second.set_state(**dict(state, phase_error=following[0]))
    assert second.c2 == state["ctrl"] and second.vb == state["vb"] and second.wide == state["wide"]
    restarted = []
    for _ in range(20):
        second.step()
        restarted.append(second.phase_error)
    assert restarted[0] == pytest.approx(following[0], abs=1e-15)
    assert np.max(np.abs(np.array(restarted) - following)) < 0.1e-12


def test_the_push_current_follows_vb_through_its_lag(nominal):
    # R_BW made huge, so that V_B holds while the push side catches up
    lagging = nominal.replace(push_tau=40e-9, r_bw=1e15)
    loop = Loop(lagging, 3, ctrl=0.57, vb=lagging.vb_floor)
    loop.vb = lagging.vb_clamp
    loop.up = True
    floor_up = float(np.interp(lagging.vb_floor, lagging.pump_vb, lagging.pump_up))
    clamp_up = float(np.interp(lagging.vb_clamp, lagging.pump_vb, lagging.pump_up))
    assert loop._pump_current() == pytest.approx(floor_up)

    # one 8 ns cycle moves the push side by 1 - exp(-8/40) of the way
    loop._controller(8e-9)
    reached = (loop.push_vb - lagging.vb_floor) / (loop.vb - lagging.vb_floor)
    assert reached == pytest.approx(1 - math.exp(-0.2), rel=1e-6)
    for _ in range(40):
        loop._controller(8e-9)
    assert loop._pump_current() == pytest.approx(float(np.interp(loop.vb, lagging.pump_vb, lagging.pump_up)), rel=1e-3)
    assert floor_up < loop._pump_current() <= clamp_up

    # with no lag the push side follows at once
    instant = Loop(nominal, 3, ctrl=0.57, vb=nominal.vb_floor)
    instant.vb = nominal.vb_clamp
    instant._controller(8e-9)
    assert instant.push_vb == instant.vb
