import json
import math
import pathlib

import control
import numpy as np
import pytest

from kentri.spur import SpurError, phase_spur
from model import LoopParameters, Loop
from model import spurs
from model.divider import FRACTION_ONE, Mash
from model.linear import linear_figures, lock_kvco, mode_settings, open_loop
from model.runs import settled_loop
from model.tables import TableError, read_tables, with_tables
from model.tuning import bank_code, tunings

CASES = pathlib.Path(__file__).parent / "cases"
TABLES = sorted(CASES.glob("tables_*.json"))
F_REF = 125e6
F_OUT = 3.5e9


@pytest.fixture(scope="module")
def typical():
    return LoopParameters.from_json(CASES / "parameters_typical.json")


def corner_of(path):
    return json.loads(path.read_text())["corner"]


def loaded(path):
    return with_tables(LoopParameters.from_json(CASES / f"parameters_{corner_of(path)}.json"), path)


def test_there_is_a_table_to_test():
    assert TABLES


# skew table

def cycle_charge(params, skew, sample=0, vb=None):
    """Net charge into the filter over one cycle that starts at rest at the lock point with fb `skew`
    after the reference edge."""
    code = bank_code(params)
    ctrl = tunings(params)[code].ctrl_for(params.ratio * params.f_ref)
    loop = Loop(params, code, fallback=vb is None, ctrl=ctrl, vb=vb, phase_error=skew, sample=sample)
    c2 = params.c2_loop
    before = params.c1 * loop.c1 + c2 * loop.ctrl
    loop.step()
    assert loop.phase_error == pytest.approx(skew, abs=0.05e-12)
    return params.c1 * loop.c1 + c2 * loop.ctrl - before


@pytest.mark.parametrize("path", TABLES, ids=lambda path: path.stem)
@pytest.mark.parametrize("skew", [-571e-12, -250e-12, -20e-12, 0.0, 130e-12, 571e-12])
def test_a_step_delivers_the_table_charge(path, skew):
    params = loaded(path)
    for sample, charges in enumerate(params.skew_charge):
        wanted = float(np.interp(skew, params.skew, charges))
        # 5 aC covers the pump's shares moving with ctrl during the pulse
        assert cycle_charge(params, skew, sample) == pytest.approx(wanted, abs=5e-18)


def test_without_a_table_the_step_keeps_the_pump_rule(typical):
    code = bank_code(typical)
    ctrl = tunings(typical)[code].ctrl_for(F_OUT)
    up, dn = Loop(typical, code, fallback=True, ctrl=ctrl)._side_currents(typical.vb_floor, typical.vb_floor, ctrl)
    rule = up * (200e-12 + typical.reset_delay) - dn * typical.reset_delay
    assert cycle_charge(typical, 200e-12) == pytest.approx(rule, rel=0.002)


def test_beyond_the_table_its_end_residual_is_held(typical):
    table = read_tables(CASES / "tables_typed.json")
    with_table = typical.replace(**dict(table, fb_delay={}, c2_ctrl=None))
    end = table["skew"][-1]
    residual = float(np.interp(end, table["skew"], table["skew_charge"][0])) - cycle_charge(typical, end)
    assert abs(residual) > 0.05e-15
    for beyond in (end + 20e-12, end + 300e-12):
        added = cycle_charge(with_table, beyond) - cycle_charge(typical, beyond)
        assert added == pytest.approx(residual, abs=5e-18)


def test_the_residual_scales_with_the_pump_current(typical):
    # a table of twice the rule's charge leaves a residual equal to the rule, which V_B scales
    code = bank_code(typical)
    ctrl = tunings(typical)[code].ctrl_for(F_OUT)
    reference = Loop(typical, code, fallback=True, ctrl=ctrl)
    up, dn = reference._side_currents(typical.vb_floor, typical.vb_floor, ctrl)
    skew = np.linspace(-0.7e-9, 0.7e-9, 71)
    rule = up * (np.maximum(skew, 0) + typical.reset_delay) - dn * (np.maximum(-skew, 0) + typical.reset_delay)
    doubled = typical.replace(skew=skew.tolist(), skew_charge=[(2 * rule).tolist()])

    vb = (typical.vb_floor + typical.vb_clamp) / 2
    high = Loop(typical, code, fallback=False, ctrl=ctrl, vb=vb)
    up_high, dn_high = high._side_currents(vb, vb, ctrl)
    own = cycle_charge(typical, 300e-12, vb=vb)
    ratio = (up_high + dn_high) / (up + dn)
    assert ratio > 1.5
    residual = float(np.interp(300e-12, skew, rule)) * ratio
    assert cycle_charge(doubled, 300e-12, vb=vb) == pytest.approx(own + residual, rel=0.01)


def test_the_residual_is_taken_at_the_table_lock_point_whatever_the_reference(typical):
    # the logic bench runs a 140 MHz reference that no code reaches, and the table still applies as measured
    path = CASES / "tables_typical.json"
    params = loaded(path)
    nominal = Loop(params, bank_code(params))
    fast_reference = params.replace(f_ref=140e6)
    moved = Loop(fast_reference, bank_code(fast_reference))
    assert moved.skew_residual == pytest.approx(nominal.skew_residual)


def test_a_table_that_is_not_whole_is_refused(typical, tmp_path):
    table = read_tables(CASES / "tables_typed.json")
    for damage in ({"skew_charge": [table["skew_charge"][0][:-1]]}, {"fb_delay": {"12": 1e-10}},
                   {"skew_charge": []}):
        path = tmp_path / "tables.json"
        path.write_text(json.dumps(dict(table, **damage)))
        with pytest.raises(ValueError):
            with_tables(typical, path)
    path.write_text(json.dumps({name: value for name, value in table.items() if name != "c2_ctrl"}))
    with pytest.raises(TableError, match="c2_ctrl"):
        read_tables(path)
    path.write_text("{\"skew\": [")
    with pytest.raises(TableError):
        read_tables(path)
    with pytest.raises(ValueError, match="not finite"):
        typical.replace(**dict(table, c2_ctrl=math.nan))


# fb delay

def edge_times(params, moduli):
    loop = settled_loop(params, "fallback", F_OUT)
    times = []
    for modulus in moduli:
        cycle = loop.edges()
        times.append(next(cycle))
        with pytest.raises(StopIteration):
            cycle.send(modulus)
    return np.array(times)


def own_edges(params, cycles, fraction):
    loop = settled_loop(params, "fallback", 2 * (13 + fraction / FRACTION_ONE) * F_REF, integer=13,
                        fraction=fraction)
    return np.array([loop.step() for _ in range(cycles)])


DELAYS = {"12": 500e-12, "13": 500e-12, "14": 500e-12, "15": 530e-12, "16": 500e-12}


def test_the_fb_delay_moves_the_edge_that_starts_a_count(typical):
    # the first edge is placed where it is asked for, so it must start a count without the extra delay
    fraction = int(0.9 * FRACTION_ONE)
    mash = Mash()
    moduli = [mash.next(13, fraction) for _ in range(40)]
    first = moduli.index(15)
    assert first > 0

    plain = own_edges(typical, 40, fraction)
    shifted = own_edges(typical.replace(fb_delay=DELAYS), 40, fraction)
    assert shifted[:first] == pytest.approx(plain[:first], abs=1e-18)
    assert shifted[first] - plain[first] == pytest.approx(30e-12, abs=0.01e-12)

    # the count after it starts from the divider's own edge, so the delay does not add up
    assert moduli[first + 1] != 15
    assert abs(shifted[first + 1] - plain[first + 1]) < 1e-12


def test_the_own_mash_is_clocked_once_an_edge_with_a_delay_table(typical):
    fraction = int(0.9 * FRACTION_ONE)
    loop = settled_loop(typical.replace(fb_delay=DELAYS), "fallback", F_OUT, integer=13, fraction=fraction)
    mash = Mash()
    for _ in range(30):
        loop.step()
        mash.next(13, fraction)
    assert vars(loop.mash) == vars(mash)


def test_a_sent_modulus_sets_the_delay_of_the_next_edge(typical):
    # a caller sends its modulus after the edge, so the modulus sent last stands in
    moduli = [14, 14, 15, 14, 14, 13, 14]
    plain = edge_times(typical, moduli)
    shifted = edge_times(typical.replace(fb_delay=DELAYS), moduli)
    assert shifted[:3] == pytest.approx(plain[:3], abs=1e-15)
    assert shifted[3] - plain[3] == pytest.approx(30e-12, abs=0.01e-12)
    assert abs(shifted[4] - plain[4]) < 1e-12


def test_a_delay_table_at_one_value_changes_nothing(typical):
    flat = typical.replace(fb_delay={str(modulus): 480e-12 for modulus in range(12, 17)})
    moduli = [14, 15, 13, 12, 16, 14, 14]
    assert edge_times(flat, moduli) == pytest.approx(edge_times(typical, moduli), abs=1e-18)
    fraction = int(0.9 * FRACTION_ONE)
    assert own_edges(flat, 30, fraction) == pytest.approx(own_edges(typical, 30, fraction), abs=1e-18)


def test_a_delay_table_without_every_modulus_is_refused(typical):
    with pytest.raises(ValueError, match="each modulus"):
        typical.replace(fb_delay={"12": 1e-10, "13": 1e-10, "14": 1e-10})


# C2 at ctrl

def test_the_measured_c2_is_the_loop_c2_everywhere(typical):
    measured = typical.replace(c2_ctrl=6.1e-12)
    filter_only = typical.replace(c2=6.1e-12)
    assert linear_figures(measured) == linear_figures(filter_only)
    first = settled_loop(measured, "adaptive", F_OUT, phase_error=0.9e-9)
    second = settled_loop(filter_only, "adaptive", F_OUT, phase_error=0.9e-9)
    for _ in range(50):
        assert first.step() == second.step()
    assert linear_figures(measured)["pm_fallback_deg"] != linear_figures(typical)["pm_fallback_deg"]


# spectrum

def tone(amplitude, bins, size=4096, phase=0.4):
    return amplitude * np.sin(2 * np.pi * bins * np.arange(size) / size + phase)


def test_a_known_phase_tone_gives_its_sideband():
    dbc, offset = phase_spur(tone(0.02, 37), F_REF)
    assert dbc == pytest.approx(20 * math.log10(0.01), abs=1e-9)
    assert offset == pytest.approx(37 * F_REF / 4096)


@pytest.mark.parametrize("order", [(0.004, 0.002), (0.002, 0.004)])
def test_the_larger_of_two_tones_is_taken(order):
    first, second = order
    dbc, offset = phase_spur(tone(first, 5) + tone(second, 300) + 0.3, F_REF)
    assert dbc == pytest.approx(20 * math.log10(max(order) / 2), abs=1e-9)
    assert offset == pytest.approx((5 if first > second else 300) * F_REF / 4096)


def test_twice_the_phase_reads_six_db_higher():
    assert phase_spur(tone(0.02, 9), F_REF)[0] - phase_spur(tone(0.01, 9), F_REF)[0] == pytest.approx(
        20 * math.log10(2), abs=1e-9)


def test_lines_on_a_skipped_period_are_left_out():
    record = tone(0.02, 4, size=8000) + tone(0.001, 7, size=8000)
    assert phase_spur(record, F_REF)[1] == pytest.approx(4 * F_REF / 8000)
    dbc, offset = phase_spur(record, F_REF, skip_period=2000)
    assert offset == pytest.approx(7 * F_REF / 8000)
    assert dbc == pytest.approx(20 * math.log10(0.0005), abs=1e-9)
    with pytest.raises(SpurError):
        phase_spur(record, F_REF, skip_period=3000)


@pytest.mark.parametrize("record", [None, np.zeros(8), np.full(64, np.nan), np.ones((8, 8)), np.full(64, 2.0)])
def test_a_record_that_cannot_be_read_is_refused(record):
    with pytest.raises(SpurError):
        phase_spur(record, F_REF)


# sweep

def test_the_fixed_fractions_lie_on_the_triangle_and_the_top_inside_the_band(typical):
    from model.divider import SPREAD_BOTTOM
    assert all(FRACTION_ONE - distance >= SPREAD_BOTTOM for distance in spurs.DISTANCES)
    lowest = min(spurs.DISTANCES) * F_REF / FRACTION_ONE
    assert 10e3 <= lowest <= 30e3
    assert lowest < 0.1 * linear_figures(typical)["bw_fallback_mhz"] * 1e6
    for distance in spurs.DISTANCES:
        assert spurs.record_cycles(distance) % spurs.pattern_cycles(distance) == 0
        mash = Mash()
        pattern = [mash.next(13, FRACTION_ONE - distance) for _ in range(2 * spurs.pattern_cycles(distance))]
        assert pattern[:len(pattern) // 2] == pattern[len(pattern) // 2:]


def test_the_sweep_finds_the_mash_line_that_the_linear_loop_gives(typical):
    # without a table the loop is linear enough that the MASH's own lines pass the closed loop alone
    distance = 1 << 17
    fraction = FRACTION_ONE - distance
    cycles = spurs.record_cycles(distance)
    mash = Mash()
    moduli = np.array([mash.next(13, fraction) for _ in range(3 * cycles)], dtype=float)
    ahead = 2 * np.cumsum(moduli - (13 + fraction / FRACTION_ONE))[-cycles:]
    current, resistance = mode_settings(typical, "fallback")
    closed = control.feedback(open_loop(typical, current, resistance, lock_kvco(typical)), 1)
    spectrum = np.fft.rfft(ahead - ahead.mean())
    z = np.exp(2j * np.pi * np.arange(spectrum.size) / cycles)
    response = closed.num[0][0], closed.den[0][0]
    gain = np.polyval(response[0], z) / np.polyval(response[1], z)
    filtered = np.fft.irfft(spectrum * gain, n=cycles)
    expected = phase_spur(2 * np.pi * filtered, F_REF)

    found = spurs.fixed_spur(typical, "fallback", distance)
    assert found[1] == expected[1]
    assert found[0] == pytest.approx(expected[0], abs=0.5)


def test_the_ramp_stands_in_for_the_exact_divider(typical):
    params = loaded(CASES / "tables_typical.json")
    distance = 1 << 14
    mash = spurs.fixed_phase(params, "fallback", distance, False)
    exact = spurs.fixed_phase(params, "fallback", distance, True)
    two_runs = phase_spur(2 * np.pi * (mash - exact), F_REF)
    assert spurs.fixed_spur(params, "fallback", distance) == pytest.approx(two_runs, abs=1e-3)


@pytest.mark.parametrize("path", TABLES, ids=lambda path: path.stem)
def test_a_bend_in_the_table_raises_the_near_integer_spur(path):
    params = loaded(path)
    ends = [params.skew[0], params.skew[-1]]
    charges = params.skew_charge[0]
    straight = params.replace(skew_charge=[np.interp(params.skew, ends, [charges[0], charges[-1]]).tolist()])
    distance = min(spurs.DISTANCES)
    bent = spurs.fixed_spur(params, "fallback", distance)
    flat = spurs.fixed_spur(straight, "fallback", distance)
    assert bent[1] == pytest.approx(distance * F_REF / FRACTION_ONE)
    assert bent[0] > flat[0] + 10


@pytest.mark.parametrize("worst_sample", [1, 2])
def test_the_figures_take_the_worst_over_samples_and_modes(typical, monkeypatch, worst_sample):
    params = typical.replace(skew=[-1e-10, 1e-10], skew_charge=[[-3e-15, 3e-15]] * 3)
    calls = []

    def sweep(params, mode, sample):
        calls.append((mode, sample))
        level = -60.0 + 10 * (sample == worst_sample) + (5 if mode == "adaptive" else 0)
        return {"fixed": (level, 15e3 * (sample + 1)), "triangle": (level - 3, 234e3),
                "profile": (level + 1, 31.25e3)}

    monkeypatch.setattr(spurs, "sample_sweep", sweep)
    figures = spurs.spread_spurs(params)
    assert sorted(calls) == sorted([("fallback", 0), ("fallback", 1), ("fallback", 2), ("adaptive", 0),
                                    ("adaptive", worst_sample)])
    assert figures["spur_spread_worst_sample"] == worst_sample
    assert figures["spur_spread_fallback_dbc"] == -50.0
    assert figures["spur_spread_adaptive_dbc"] == figures["spur_spread_dbc"] == -45.0
    assert figures["spur_spread_offset_khz"] == pytest.approx(15 * (worst_sample + 1))
    assert figures["spur_spread_triangle_dbc"] == -48.0
    assert figures["spread_profile_line_dbc"] == -44.0
