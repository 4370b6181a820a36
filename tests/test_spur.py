import numpy as np
import pytest

from kentri.spur import SpurError, reference_spur, spur_dbc, tone_amplitude

F_REF = 125e6
KVCO = 800e6
PERIOD = 1 / F_REF


def uneven_time(stop, seed=7):
    """Time points with steps from 1 to 60 ps in random order, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 60e-12, size=int(stop / 20e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ripple(time, amplitude, frequency=F_REF, level=0.57, phase=0.3):
    return level + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_a_known_tone_gives_the_known_spur():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    amplitude, dbc = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    assert amplitude == pytest.approx(1.4e-3, rel=1e-3)
    assert dbc == pytest.approx(-47.0, abs=0.1)


def test_the_formula_alone():
    assert spur_dbc(1.4e-3, KVCO, F_REF) == pytest.approx(-46.97, abs=0.02)
    assert spur_dbc(14e-6, KVCO, F_REF) == pytest.approx(-86.97, abs=0.02)


def test_twice_the_tone_reads_six_db_higher():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, small = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    _, large = reference_spur(time, ripple(time, 2.8e-3), KVCO)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_twice_the_gain_reads_six_db_higher():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, low = reference_spur(time, ripple(time, 1.4e-3), KVCO / 2)
    _, high = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_a_small_spur_is_negative():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, dbc = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    assert dbc < 0
    assert dbc == pytest.approx(-47.0, abs=0.1)


def test_a_tone_at_twice_the_reference_barely_moves_the_figure():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, alone = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    _, mixed = reference_spur(time, ripple(time, 1.4e-3) + 10e-3 * np.sin(2 * np.pi * 2 * F_REF * time), KVCO)
    assert mixed == pytest.approx(alone, abs=0.05)


def test_a_tone_at_twice_the_reference_alone_reads_far_down():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    amplitude = tone_amplitude(time, 0.57 + 10e-3 * np.sin(2 * np.pi * 2 * F_REF * time), F_REF, 32)
    assert amplitude < 10e-6


def test_a_dc_level_and_a_step_barely_move_the_figure():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, alone = reference_spur(time, ripple(time, 1.4e-3, level=0.0), KVCO)
    _, raised = reference_spur(time, ripple(time, 1.4e-3, level=0.84), KVCO)
    assert raised == pytest.approx(alone, abs=0.01)
    step = np.where(time > 20.37 * PERIOD, 2e-3, 0.0)
    _, stepped = reference_spur(time, ripple(time, 1.4e-3) + step, KVCO)
    assert stepped == pytest.approx(alone, abs=0.3)


def test_a_slow_drift_barely_moves_the_figure():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    _, alone = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    _, drifting = reference_spur(time, ripple(time, 1.4e-3) + 20e-3 * time / time[-1], KVCO)
    assert drifting == pytest.approx(alone, abs=0.02)


def test_uneven_time_steps_are_handled():
    time = uneven_time(40 * PERIOD)
    assert np.ptp(np.diff(time)) > 30e-12
    amplitude, dbc = reference_spur(time, ripple(time, 1.4e-3), KVCO)
    assert amplitude == pytest.approx(1.4e-3, rel=2e-3)
    assert dbc == pytest.approx(-47.0, abs=0.1)


def test_a_narrow_pulse_each_cycle_reads_its_fundamental():
    # dense points on the edges and sparse ones between, as around a pump pulse
    width, height = 400e-12, 20e-3
    edges = np.concatenate([[k * PERIOD, k * PERIOD + width] for k in range(40)])
    dense = (edges[:, None] + np.linspace(-5e-12, 5e-12, 11)[None, :]).ravel()
    time = np.unique(np.concatenate([dense, np.arange(0, 40 * PERIOD, 200e-12)]))
    time = time[(time >= 0) & (time <= 40 * PERIOD)]
    phase = np.mod(time, PERIOD)
    pulse = np.where(phase < width, height, 0.0)
    expected = 2 * height / np.pi * np.sin(np.pi * width / PERIOD)
    assert tone_amplitude(time, pulse, F_REF, 32) == pytest.approx(expected, rel=0.01)


def test_the_window_ends_where_asked():
    time = np.arange(0, 80 * PERIOD, 5e-12)
    signal = np.where(time < 40 * PERIOD, ripple(time, 1.4e-3), ripple(time, 5.6e-3))
    assert tone_amplitude(time, signal, F_REF, 32, end=40 * PERIOD) == pytest.approx(1.4e-3, rel=1e-3)
    assert tone_amplitude(time, signal, F_REF, 32) == pytest.approx(5.6e-3, rel=1e-3)


def test_a_truncated_record_is_refused():
    time = np.arange(0, 31.5 * PERIOD, 5e-12)
    with pytest.raises(SpurError):
        reference_spur(time, ripple(time, 1.4e-3), KVCO, cycles=32)


def test_a_window_past_the_end_is_refused():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    with pytest.raises(SpurError):
        tone_amplitude(time, ripple(time, 1.4e-3), F_REF, 32, end=41 * PERIOD)


def test_missing_data_is_refused():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    with pytest.raises(SpurError):
        reference_spur(time, None, KVCO)
    with pytest.raises(SpurError):
        reference_spur(np.array([]), np.array([]), KVCO)
    with pytest.raises(SpurError):
        reference_spur(time, ripple(time, 1.4e-3)[:-10], KVCO)


def test_values_that_are_not_finite_are_refused():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    signal = ripple(time, 1.4e-3)
    signal[500] = np.nan
    with pytest.raises(SpurError):
        reference_spur(time, signal, KVCO)
    signal[500] = np.inf
    with pytest.raises(SpurError):
        reference_spur(time, signal, KVCO)


def test_time_that_does_not_increase_is_refused():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    signal = ripple(time, 1.4e-3)
    repeated = time.copy()
    repeated[1000] = repeated[999]
    with pytest.raises(SpurError):
        reference_spur(repeated, signal, KVCO)
    with pytest.raises(SpurError):
        reference_spur(time[::-1], signal, KVCO)


def test_a_fractional_window_is_refused():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    with pytest.raises(SpurError):
        tone_amplitude(time, ripple(time, 1.4e-3), F_REF, 31.5)

