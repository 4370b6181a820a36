import numpy as np
import pytest

from kentri.spread import SpreadError, spread_depth

F_REF = 125e6
PERIOD = 4000 / F_REF
TOP = 3.5e9


def triangle(depth, cycles=5000, rising_first=False, noise=0.0, seed=1):
    """Per-cycle frequency of a down-spread triangle, with the second difference of a bounded random
    sequence added as MASH-like noise of peak size about 4 * noise."""
    time = np.arange(cycles) / F_REF
    position = (time / PERIOD) % 1.0
    shape = np.abs(2 * position - 1) if not rising_first else 1 - np.abs(2 * position - 1)
    frequency = TOP * (1 - depth * shape)
    if noise:
        bounded = np.random.default_rng(seed).uniform(-1, 1, cycles + 2)
        frequency = frequency + noise * TOP * np.diff(bounded, 2)
    return time, frequency


def expected_depth(depth, window=1e-6):
    # the moving average rounds the corners of an ideal triangle by depth * window / period
    count = int(np.ceil(window * F_REF))
    return depth * (1 - count / F_REF / PERIOD)


@pytest.mark.parametrize("depth", [0.004998, 0.0025, 0.008])
def test_a_triangle_of_known_depth_reads_back(depth):
    figures = spread_depth(*triangle(depth), PERIOD)
    assert figures.depth == pytest.approx(expected_depth(depth), rel=2e-3)
    assert figures.top == pytest.approx(TOP, rel=depth * 0.02)
    assert figures.bottom < figures.top


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_mash_like_noise_is_averaged_out(seed):
    noise = 0.002
    clean = spread_depth(*triangle(0.004998), PERIOD).depth
    noisy = spread_depth(*triangle(0.004998, noise=noise, seed=seed), PERIOD).depth

    # a window's mean of a second difference is at most 4 * noise / count, at the top and the bottom
    bound = 2 * 4 * noise / int(np.ceil(1e-6 * F_REF))
    assert abs(noisy - clean) <= bound
    assert bound < 0.05 * clean

    # per cycle the noise spans more than the depth itself
    _, frequency = triangle(0.004998, noise=noise, seed=seed)
    assert np.ptp(frequency) / TOP > 0.005


def test_rising_and_falling_triangles_read_the_same_positive_depth():
    falling = spread_depth(*triangle(0.004998), PERIOD)
    rising = spread_depth(*triangle(0.004998, rising_first=True), PERIOD)
    assert falling.depth > 0 and rising.depth > 0
    assert rising.depth == pytest.approx(falling.depth, rel=1e-3)
    assert rising.top == pytest.approx(TOP, rel=1e-4)
    assert rising.bottom == pytest.approx(TOP * (1 - expected_depth(0.004998)), rel=1e-4)


def test_half_and_double_depths_are_told_apart():
    half = spread_depth(*triangle(0.0025), PERIOD).depth
    full = spread_depth(*triangle(0.005), PERIOD).depth
    assert full / half == pytest.approx(2, rel=1e-3)
    assert not 0.45e-2 <= half <= 0.55e-2
    assert not 0.45e-2 <= 2 * full <= 0.55e-2


def test_a_longer_window_rounds_more():
    assert spread_depth(*triangle(0.005), PERIOD, window=2e-6).depth == pytest.approx(
        expected_depth(0.005, 2e-6), rel=2e-3)


def test_a_truncated_record_is_refused():
    time, frequency = triangle(0.005, cycles=4000)
    with pytest.raises(SpreadError):
        spread_depth(time, frequency, PERIOD)


@pytest.mark.parametrize("damage", ["nan", "inf", "empty", "short_frequency", "negative", "backwards"])
def test_missing_or_garbled_data_is_refused(damage):
    time, frequency = triangle(0.005)
    if damage == "nan":
        frequency[100] = np.nan
    elif damage == "inf":
        time[-1] = np.inf
    elif damage == "empty":
        time, frequency = time[:0], frequency[:0]
    elif damage == "short_frequency":
        frequency = frequency[:-1]
    elif damage == "negative":
        frequency[10] = -frequency[10]
    elif damage == "backwards":
        time = time[::-1]
    with pytest.raises(SpreadError):
        spread_depth(time, frequency, PERIOD)


def test_a_window_under_a_microsecond_is_refused():
    with pytest.raises(SpreadError):
        spread_depth(*triangle(0.005), PERIOD, window=0.5e-6)
