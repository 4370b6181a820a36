import numpy as np
import pytest

from benches.blockruns import (DIVCLK_PERIOD, SKEW_FIRST, SKEW_GRID, SKEW_POINTS, SKEW_STEP, BenchError, fb_delays,
                               mismatch_header, rest_level, search_plan, search_walk, skew_table, zero_charge)
from model.tuning import bank_code


def controller_sweep(floor=0.181, resistance=208e3, leak=57.5e-9):
    vb = np.arange(0.1, 1.1, 0.001)
    return {"v(vbs)": vb, "i(vsense_off)": (vb - floor) / resistance - leak}


def test_rest_level_with_leakage_into_v_b():
    assert rest_level(controller_sweep(), 0.181) == pytest.approx(0.181 + 57.5e-9 * 208e3, abs=1e-5)


def test_rest_level_without_leakage_is_the_floor():
    assert rest_level(controller_sweep(leak=0.0), 0.181) == pytest.approx(0.181, abs=1e-5)


def test_rest_level_refuses_a_level_far_from_the_floor():
    with pytest.raises(BenchError):
        rest_level(controller_sweep(leak=1e-6), 0.181)


def search_rule(frequencies, walked=True):
    """The bank search rule on every code, or on the codes that the walk measures."""
    curves = {}

    def fast(code):
        curves[code] = {"ctrl": [0.57], "frequency": [frequencies[code]]}
        return frequencies[code] * 1024 / 3.5e9 >= 1024

    if walked:
        search_walk(fast)
    else:
        for code in range(8):
            fast(code)
    return bank_code(search_plan(curves, 0.57)), sorted(curves)


@pytest.mark.parametrize("offset", [-400e6, -70e6, -40e6, -3e6, 0.0, 3e6, 30e6, 70e6, 400e6])
def test_search_walk_keeps_the_code_of_the_whole_search(offset):
    frequencies = [3.5e9 + offset + (3 - code) * 66e6 for code in range(8)]
    assert search_rule(frequencies)[0] == search_rule(frequencies, walked=False)[0]


def test_search_walk_stops_at_the_bracketing_pair():
    # code 2 counts 1035.1 and code 3 1014.4, as at typical, so the walk needs codes 3 and 2 only
    frequencies = [3.5e9 * count / 1024 for count in (1080.0, 1057.0, 1035.1, 1014.4, 995.0, 975.0, 955.0, 935.0)]
    assert search_rule(frequencies) == (3, [2, 3])


def test_search_walk_down_two_codes():
    # code 1 counts 1035.6 and code 2 1012.6, as at slow, so the walk goes down from code 3 to code 1
    frequencies = [3.5e9 * count / 1024 for count in (1058.0, 1035.6, 1012.6, 990.0, 968.0, 946.0, 925.0, 905.0)]
    assert search_rule(frequencies) == (2, [1, 2, 3])


# skew charge tables

def sweep_text(offset=12e-12, slope=27e-6, scatter=0.0, points=SKEW_POINTS):
    lines = []
    for k in range(points):
        source = SKEW_FIRST + SKEW_STEP * k
        skew = source + offset + scatter * (-1) ** k
        lines += [f"skew_{k + 2} = {skew:.6e}", f"charge_{k + 2} = {slope * skew:.6e}"]
    return "\n".join(lines)


def test_skew_table_places_the_sweep_by_the_drivers_offset():
    charge, offset = skew_table(sweep_text())
    assert offset == pytest.approx(12e-12)
    assert charge == pytest.approx(27e-6 * SKEW_GRID, abs=1e-20)
    assert zero_charge(charge) == pytest.approx(0.0, abs=1e-15)


def test_skew_table_refuses_a_missing_point():
    with pytest.raises(BenchError):
        skew_table(sweep_text(points=SKEW_POINTS - 1))


def test_skew_table_refuses_skews_off_their_steps():
    with pytest.raises(BenchError):
        skew_table(sweep_text(scatter=30e-12))


def test_skew_table_refuses_a_sweep_short_of_the_grid():
    with pytest.raises(BenchError):
        skew_table(sweep_text(offset=130e-12))


def test_zero_charge_between_grid_points():
    assert zero_charge(27e-6 * (SKEW_GRID + 13e-12)) == pytest.approx(-13e-12)


def test_mismatch_header_as_signoff_writes_a_sample(tmp_path):
    folder = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    plain = [f".lib {folder}/cornerMOSlv.lib mos_ss", f".lib {folder}/cornerMOShv.lib mos_ss",
             f".lib {folder}/cornerRES.lib res_wcs", f".lib {folder}/cornerCAP.lib cap_wcs",
             f".lib {folder}/cornerHBT.lib hbt_wcs", f".lib {folder}/cornerDIO.lib dio_ss",
             ".option seed=1 method=trap", ".temp 27"]
    (tmp_path / "header.spice").write_text("\n".join(plain) + "\n")
    path = mismatch_header({"header": str(tmp_path / "header.spice")}, tmp_path, 7)
    lines = path.read_text().split("\n")
    assert lines[0].endswith("mos_ss_mismatch") and lines[4].endswith("hbt_wcs_mismatch")
    assert lines[5].endswith("dio_ss")
    assert lines[6] == ".option seed=7 method=trap"


# fb delay by modulus

def divider_run(delays, moduli, period=DIVCLK_PERIOD, vdd=1.2):
    """Waveforms of an ideal divider whose fb edge comes delays[N] after the clock edge that starts N."""
    time = np.arange(0, 200e-9, 2e-12)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    count, edges, sel = 40, [], []
    for modulus in moduli:
        edges.append(count * period + delays[modulus])
        sel.append(modulus - 12)
        count += modulus
    fb = np.zeros_like(time)
    prescaled = np.zeros_like(time)
    for edge in edges:
        fb[(time >= edge) & (time < edge + 2e-9)] = vdd
        launch = edge - delays[12] / 2
        prescaled[(time >= launch) & (time < launch + 1e-9)] = vdd
    vectors = {"time": time, "v(divclk)": clock, "v(fb)": fb, "v(prescaled)": prescaled}
    for bit in range(3):
        level = np.zeros_like(time)
        for edge, word in zip(edges, sel):
            level[time >= edge - 1e-9] = vdd * ((word >> bit) & 1)
        vectors[f"v(sel{bit})"] = level
    return vectors


def test_fb_delays_keyed_by_the_modulus_that_starts():
    delays = {12: 480e-12, 13: 481e-12, 14: 482e-12, 15: 483e-12, 16: 470e-12}
    moduli = (12, 13, 14, 15, 16, 12, 14, 16, 13, 15, 12, 14, 16, 13, 15)
    found, scatter = fb_delays(divider_run(delays, moduli), 1.2)
    for modulus, delay in delays.items():
        assert found[modulus] == pytest.approx(delay, abs=3e-12)
    assert scatter < 3e-12
