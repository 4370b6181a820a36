import numpy as np
import pytest

from benches.blockruns import BenchError, rest_level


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
