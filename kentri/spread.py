"""Spread depth of an output frequency record, read from its average over windows of at least 1 us."""

import dataclasses

import numpy as np


class SpreadError(ValueError):
    pass


@dataclasses.dataclass
class SpreadFigures:
    depth: float
    top: float
    bottom: float


SHORTEST_WINDOW = 1e-6


def spread_depth(time, frequency, period, window=SHORTEST_WINDOW):
    """Peak-to-peak depth of a triangular frequency modulation as a share of its top frequency.

    `time` and `frequency` are samples at an even spacing (for example the mean frequency of each
    reference cycle), and `period` is the triangle's period. The record must hold a whole period once
    averaged. The average rounds the corners of an ideal triangle, whose depth then reads low by a share
    window / period. Nothing is added back, because a real loop overshoots at the corners instead.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.ndim != 1 or time.shape != frequency.shape or time.size < 3:
        raise SpreadError("time and frequency must be equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(frequency))):
        raise SpreadError("the record holds a value that is not finite")
    if np.any(frequency <= 0):
        raise SpreadError("the record holds a frequency that is not positive")
    if not (np.isfinite(period) and period > 0):
        raise SpreadError("the period must be positive")
    if window < SHORTEST_WINDOW or window >= period:
        raise SpreadError(f"the window must be at least {SHORTEST_WINDOW} s and shorter than the period")

    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 0.01 * np.mean(spacing):
        raise SpreadError("the samples must be evenly spaced in increasing time")
    length = time[-1] - time[0] + np.mean(spacing)
    if length < period + window:
        raise SpreadError(f"the record lasts {length:.4g} s, less than a period and a window ({period + window:.4g} s)")

    # moving average over a whole number of samples
    count = int(np.ceil(window / np.mean(spacing) - 1e-9))
    running = np.concatenate([[0.0], np.cumsum(frequency)])
    averaged = (running[count:] - running[:-count]) / count

    top, bottom = averaged.max(), averaged.min()
    return SpreadFigures(depth=(top - bottom) / top, top=top, bottom=bottom)
