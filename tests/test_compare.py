import numpy as np
import pytest

from kentri.compare import CompareError, difference, run_errors, sampled_errors

VDD = 1.2
PERIOD = 8e-9
STEP = 1e-9


def response(cycles=40):
    """A damped ringing phase error after a 1 ns step: -1 ns at first, overshoot, then zero."""
    index = np.arange(cycles)
    return -STEP * np.exp(-index / 8) * np.cos(index / 5)


def clock(time, edges, edge=50e-12):
    """Logic clock rising at each of the edges, high for half a period."""
    signal = np.zeros_like(time)
    for moment in edges:
        rise = np.clip((time - moment + edge / 2) / edge, 0, 1)
        fall = np.clip((time - moment - PERIOD / 2 + edge / 2) / edge, 0, 1)
        signal += VDD * (rise - fall)
    return signal


def waveforms(errors, stop=None, step=5e-12):
    ref_edges = 2e-9 + PERIOD * np.arange(len(errors))
    fb_edges = ref_edges + np.asarray(errors)
    stop = ref_edges[-1] + PERIOD / 2 if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    return time, clock(time, ref_edges), clock(time, fb_edges), ref_edges


# per-cycle phase error

def test_errors_of_a_known_run_are_read_back():
    errors = np.array([0.0, 20e-12, -1e-9, -0.6e-9, 0.3e-9, 0.1e-9])
    time, ref, fb, ref_edges = waveforms(errors)
    edges, found = run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors), time[-1])
    assert edges == pytest.approx(ref_edges, abs=0.1e-12)
    assert found == pytest.approx(errors, abs=0.1e-12)


def test_fb_late_and_early_keep_their_signs():
    ref_edges = np.array([10e-9, 18e-9])
    assert sampled_errors(ref_edges, ref_edges + 0.4e-9, PERIOD) == pytest.approx([0.4e-9, 0.4e-9])
    assert sampled_errors(ref_edges, ref_edges - 0.4e-9, PERIOD) == pytest.approx([-0.4e-9, -0.4e-9])


def test_a_missing_fb_edge_raises():
    ref_edges = 10e-9 + PERIOD * np.arange(5)
    fb_edges = np.delete(ref_edges + 0.1e-9, 2)
    with pytest.raises(CompareError):
        sampled_errors(ref_edges, fb_edges, PERIOD)


def test_a_truncated_run_raises():
    errors = response(10)
    time, ref, fb, _ = waveforms(errors)
    with pytest.raises(CompareError):
        run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors), time[-1] + 20e-9)
    cut = time < time[-1] - 3 * PERIOD
    with pytest.raises(CompareError):
        run_errors(time[cut], ref[cut], fb[cut], VDD / 2, PERIOD, len(errors), time[-1] * 0.999)


def test_a_power_up_glitch_before_the_start_is_dropped():
    errors = np.array([0.0, 0.1e-9, -1e-9, -0.7e-9])
    time, ref, fb, ref_edges = waveforms(errors)
    ref[(time > 0.2e-9) & (time < 0.4e-9)] = VDD
    edges, found = run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors), time[-1], start=ref_edges[0] - 1e-9)
    assert found == pytest.approx(errors, abs=0.1e-12)
    with pytest.raises(CompareError):
        run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors), time[-1])


def test_a_lost_reference_edge_raises():
    errors = response(10)
    time, ref, fb, _ = waveforms(errors)
    with pytest.raises(CompareError):
        run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors) + 1, time[-1])


def test_non_finite_edges_raise():
    with pytest.raises(CompareError):
        sampled_errors([10e-9, np.nan], [10e-9, 18e-9], PERIOD)
    with pytest.raises(CompareError):
        sampled_errors([10e-9, 18e-9], [], PERIOD)


def test_a_garbled_waveform_raises():
    errors = response(6)
    time, ref, fb, _ = waveforms(errors)
    fb[len(fb) // 2] = np.nan
    with pytest.raises(ValueError):
        run_errors(time, ref, fb, VDD / 2, PERIOD, len(errors), time[-1])


# model against transistors

def test_a_known_pair_gives_the_known_share_of_the_step():
    transistor = response()
    model = transistor.copy()
    model[7] += 0.13e-9
    model[20] -= 0.05e-9
    figures = difference(transistor, model, STEP)
    assert figures["error_pct"] == pytest.approx(13.0)
    assert figures["worst_cycle"] == 7
    assert figures["peak_transistor_ps"] == pytest.approx(1000.0)
    assert figures["peak_model_ps"] == pytest.approx(1000.0)


def test_the_worst_cycle_is_found_in_either_order():
    transistor = response()
    early, late = transistor.copy(), transistor.copy()
    early[3] += 0.08e-9
    early[30] += 0.02e-9
    late[3] += 0.02e-9
    late[30] += 0.08e-9
    assert difference(transistor, early, STEP)["worst_cycle"] == 3
    assert difference(transistor, late, STEP)["worst_cycle"] == 30
    assert difference(early, transistor, STEP)["error_pct"] == pytest.approx(8.0)


def test_a_model_twice_the_transistors_fails_the_limit():
    transistor = response()
    figures = difference(transistor, 2 * transistor, STEP)
    assert figures["error_pct"] == pytest.approx(100.0)
    assert figures["peak_model_ps"] == pytest.approx(2000.0)


def test_a_model_of_the_wrong_sign_fails_the_limit():
    transistor = response()
    assert difference(transistor, -transistor, STEP)["error_pct"] == pytest.approx(200.0)


def test_the_share_uses_the_size_of_the_step():
    transistor = response()
    model = transistor + 0.05e-9
    assert difference(transistor, model, -STEP)["error_pct"] == pytest.approx(5.0)
    assert difference(transistor, model, 0.5e-9)["error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("model", [np.zeros(39), np.zeros(41), np.zeros((40, 1)), np.array([])])
def test_records_of_unequal_shape_raise(model):
    with pytest.raises(CompareError):
        difference(response(), model, STEP)


@pytest.mark.parametrize("where", ["transistor", "model"])
def test_non_finite_records_raise(where):
    transistor, model = response(), response()
    (transistor if where == "transistor" else model)[5] = np.inf
    with pytest.raises(CompareError):
        difference(transistor, model, STEP)


def test_a_zero_step_raises():
    with pytest.raises(CompareError):
        difference(response(), response(), 0.0)
