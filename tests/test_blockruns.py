import numpy as np
import pytest

from benches.blockruns import BenchError, rest_level, search_plan, search_walk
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
