"""Oscillator tuning per bank code (DC curve and local slopes) and the bank search's choice of code."""

import bisect

import numpy as np


def interpolate(x, points, values):
    """np.interp for one number on lists, which the stepped loop calls far too often for numpy's overhead."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x) - 1
    low, high = points[index], points[index + 1]
    return values[index] + (x - low) * (values[index + 1] - values[index]) / (high - low)


class Tuning:
    """DC tuning of one bank code, linear between the measured points and flat beyond the end points."""

    def __init__(self, ctrl, frequency):
        self.ctrl = np.asarray(ctrl, dtype=float)
        self.frequency = np.asarray(frequency, dtype=float)
        self.slopes = np.diff(self.frequency) / np.diff(self.ctrl)
        self.points = self.ctrl.tolist()
        self.values = self.frequency.tolist()

    def __call__(self, ctrl):
        return np.interp(ctrl, self.ctrl, self.frequency)

    def at(self, ctrl):
        return interpolate(ctrl, self.points, self.values)

    def slope(self, ctrl):
        place = np.clip(np.searchsorted(self.ctrl, ctrl) - 1, 0, len(self.slopes) - 1)
        return self.slopes[place]

    def window_slopes(self, window):
        """Slopes of the segments that overlap the ctrl window."""
        low, high = window
        overlap = (self.ctrl[1:] > low) & (self.ctrl[:-1] < high)
        return self.slopes[overlap]

    def reaches(self, frequency):
        return self.frequency.min() <= frequency <= self.frequency.max()

    def ctrl_for(self, frequency):
        """The ctrl that gives this DC frequency, by inverting the curve between its measured points."""
        if np.any(self.slopes <= 0):
            raise ValueError("the tuning curve does not rise monotonically")
        if not self.reaches(frequency):
            raise ValueError(f"{frequency / 1e9:.4f} GHz lies outside the measured {self.frequency[0] / 1e9:.4f} "
                             f"to {self.frequency[-1] / 1e9:.4f} GHz")
        return float(np.interp(frequency, self.frequency, self.ctrl))

    def ctrl_estimate(self, frequency):
        """ctrl for the frequency with the end slopes carried on past the measured points.

        This only ranks codes against each other. The oscillator never goes beyond its end points.
        """
        if self.reaches(frequency):
            return self.ctrl_for(frequency)
        if frequency < self.frequency[0]:
            return self.ctrl[0] + (frequency - self.frequency[0]) / self.slopes[0]
        return self.ctrl[-1] + (frequency - self.frequency[-1]) / self.slopes[-1]


def tunings(params):
    return {code: Tuning(curve["ctrl"], curve["frequency"]) for code, curve in params.tuning.items()}


def search_codes(params, frequency=None):
    """The codes that the bank search can leave the loop on: the code it ends on and its two neighbours.

    A target near the middle of two counts can end on either code, and an acquisition timeout steps
    once to the neighbour that ctrl points to.
    """
    chosen = bank_code(params, frequency)
    return [code for code in (chosen - 1, chosen, chosen + 1) if code in params.tuning]


# the bank search counts fb edges over this many reference cycles with ctrl held at vmid
SEARCH_CYCLES = 1024


def search_counts(params, frequency=None):
    """fb edges that each code gives over one search count, with ctrl at vmid, as real numbers.

    The divider runs at the ratio that puts fb on the reference when the output is at `frequency`
    (3.5 GHz by default), so a code that runs faster than that counts more than SEARCH_CYCLES.
    """
    if frequency is None:
        frequency = params.ratio * params.f_ref
    return {code: SEARCH_CYCLES * float(tuning(params.centre)) / frequency
            for code, tuning in tunings(params).items()}


def bank_code(params, frequency=None):
    """The code that the logic's bank search ends on.

    A higher code runs slower. The search brackets the target between the highest code that still
    counts at least SEARCH_CYCLES and the code above it, and keeps the one whose count lies nearer,
    the lower code on a tie. A target beyond every code's reach ends on code 0 (too slow) or on the
    highest code (too fast), where acquisition will time out.
    """
    counts = search_counts(params, frequency)
    codes = sorted(counts)
    fast = [code for code in codes if counts[code] >= SEARCH_CYCLES]
    if not fast:
        return codes[0]
    low = max(fast)
    if low == codes[-1]:
        return low
    high = low + 1
    return low if abs(counts[low] - SEARCH_CYCLES) <= abs(counts[high] - SEARCH_CYCLES) else high
