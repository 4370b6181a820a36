import numpy as np
import pytest

from benches import frontend

VDD = 1.2
STEP = 2e-12


def fb_wave(frequency, cycles, stop):
    """fb rising every `cycles` tank cycles, or after each entry of a list of cycle counts in turn."""
    counts = cycles if isinstance(cycles, list) else [cycles] * 100
    edges = np.cumsum([1e-9] + [count / frequency for count in counts])
    time = np.arange(0, stop, STEP)
    fb = np.zeros_like(time)
    for edge in edges:
        fb[(time >= edge) & (time < edge + 1e-9)] = VDD
    return time, fb


def test_a_right_chain_counts_no_period_wrong():
    frequency = 4.2e9
    time, fb = fb_wave(frequency, 2 * frontend.N, frontend.STOP)
    checked, wrong = frontend.judge(time, fb, frequency, VDD)
    assert checked >= frontend.PERIODS
    assert wrong == 0


def test_a_dropped_clock_is_counted_wrong():
    frequency = 4.2e9
    counts = [2 * frontend.N] * 4 + [2 * frontend.N + 2] + [2 * frontend.N] * 20
    time, fb = fb_wave(frequency, counts, frontend.STOP)
    assert frontend.judge(time, fb, frequency, VDD)[1] == 1


def test_a_silent_chain_is_charged_every_period():
    time = np.arange(0, frontend.STOP, STEP)
    assert frontend.judge(time, np.zeros_like(time), 4.2e9, VDD) == (0, frontend.PERIODS)


def test_fmax_is_the_last_frequency_before_the_first_failure():
    wrong = [0] * len(frontend.GRID)
    assert frontend.fmax(wrong) == frontend.GRID[-1]
    wrong[5] = 2
    wrong[8] = 1
    assert frontend.fmax(wrong) == frontend.GRID[4]


def test_a_failure_at_the_bottom_of_the_grid_gives_no_figure():
    wrong = [0] * len(frontend.GRID)
    wrong[0] = 1
    with pytest.raises(frontend.BenchError):
        frontend.fmax(wrong)
