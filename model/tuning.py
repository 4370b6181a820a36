"""Oscillator tuning per bank code: DC curve, local slopes and the code that holds a frequency."""

import numpy as np


class Tuning:
    """DC tuning of one bank code, linear between the measured points and extended by the end slopes."""

    def __init__(self, ctrl, frequency):
        self.ctrl = np.asarray(ctrl, dtype=float)
        self.frequency = np.asarray(frequency, dtype=float)
        self.slopes = np.diff(self.frequency) / np.diff(self.ctrl)

        # end slopes carried a volt beyond each end, so that one interpolation covers any ctrl in use
        reach = 1.0
        self.ctrl_extended = np.concatenate([[self.ctrl[0] - reach], self.ctrl, [self.ctrl[-1] + reach]])
        self.frequency_extended = np.concatenate([
            [self.frequency[0] - self.slopes[0] * reach], self.frequency,
            [self.frequency[-1] + self.slopes[-1] * reach]])

    def __call__(self, ctrl):
        return np.interp(ctrl, self.ctrl_extended, self.frequency_extended)

    def slope(self, ctrl):
        place = np.clip(np.searchsorted(self.ctrl, ctrl) - 1, 0, len(self.slopes) - 1)
        return self.slopes[place]

    def window_slopes(self, window):
        """Slopes of the segments that overlap the ctrl window."""
        low, high = window
        overlap = (self.ctrl[1:] > low) & (self.ctrl[:-1] < high)
        return self.slopes[overlap]

    def ctrl_for(self, frequency):
        """The ctrl that gives this DC frequency, by inverting the curve (extended at the ends)."""
        if np.any(self.slopes <= 0):
            raise ValueError("the tuning curve does not rise monotonically")
        if frequency < self.frequency[0]:
            return self.ctrl[0] + (frequency - self.frequency[0]) / self.slopes[0]
        if frequency > self.frequency[-1]:
            return self.ctrl[-1] + (frequency - self.frequency[-1]) / self.slopes[-1]
        return float(np.interp(frequency, self.frequency, self.ctrl))


def tunings(params):
    return {code: Tuning(curve["ctrl"], curve["frequency"]) for code, curve in params.tuning.items()}


def centre_code(params, frequency=None):
    """The code whose ctrl for the frequency (3.5 GHz by default) lies nearest the window centre."""
    if frequency is None:
        frequency = params.ratio * params.f_ref
    centre = float(np.mean(params.window))
    distance = {code: abs(tuning.ctrl_for(frequency) - centre) for code, tuning in tunings(params).items()}
    return min(distance, key=distance.get)


def search_codes(params, frequency=None):
    """The codes that the bank search can leave the loop on: the centre code and its two neighbours.

    The search keeps the nearer of two bracketing codes, so a target near a code boundary can end on
    either neighbour, and an acquisition timeout steps once to the neighbour that ctrl points to.
    """
    centre = centre_code(params, frequency)
    return [code for code in (centre - 1, centre, centre + 1) if code in tunings(params)]
