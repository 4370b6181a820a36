"""Block measurements for the loop model: frequencies, step fits, crossings and pulse timing."""

import re

import numpy as np
from scipy.optimize import curve_fit

from kentri.measure import MeasureError, crossings


def _window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("the waveform has fewer than two points")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the waveform ends at {time[-1]:.4g} s, short of {stop:.4g} s")
    if start >= stop:
        raise MeasureError("the window is empty")


def mean_frequency(time, signal, start, stop, least=10):
    """Mean frequency of the rising zero crossings of a differential signal between start and stop."""
    _window(time, start, stop)
    edges = crossings(time, signal, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} cycles between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_frequencies(time, signal):
    """Each cycle's frequency from rising zero crossings, against the middle of the cycle."""
    edges = crossings(time, signal, 0.0)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def settled_frequency(time, signal, start, stop, longest=2.0, late=12e-9, ahead=2e-4):
    """Frequency that an oscillator settles to, from its cycles between start and stop.

    After start-up the varactor bias relaxes, so the cycle frequencies are fitted as
    final + change * exp(-(t - start) / tau). Returns the frequency, tau and the fitted change still
    left at stop, which the caller bounds.

    A tau of up to `longest` windows still places the final level. Beyond that the frequency is the mean
    over the last `late` seconds, read only when the fitted final lies within `ahead` of it.
    """
    _window(time, start, stop)
    middle, values = cycle_frequencies(time, signal)
    inside = (middle >= start) & (middle <= stop)
    if np.count_nonzero(inside) < 30:
        raise MeasureError(f"only {np.count_nonzero(inside)} cycles between {start:.4g} and {stop:.4g} s")

    # fitted in ns and in units of the frequency change, so the three parameters are of order one
    elapsed = (middle[inside] - start) * 1e9
    level = values[inside][-5:].mean()
    scale = max(float(np.ptp(values[inside])), 1e-6 * level)
    shifted = (values[inside] - level) / scale

    def shape(t, final, change, tau):
        return final + change * np.exp(-t / tau)

    guess = (0.0, shifted[0], elapsed[-1] / 3)
    try:
        (final, change, tau), _ = curve_fit(shape, elapsed, shifted, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise MeasureError(f"the settling did not fit: {error}") from None
    residual = np.sqrt(np.mean((shape(elapsed, final, change, tau) - shifted) ** 2)) * scale
    final = level + final * scale
    if not tau > 0 or residual > 5e-4 * final:
        raise MeasureError(f"the settling fits poorly (tau {tau:.3g} ns, residual {residual / 1e6:.3g} MHz)")
    if tau < longest * elapsed[-1]:
        left = change * scale * np.exp(-elapsed[-1] / tau)
        return final, tau * 1e-9, left

    # Too slow to place the final level, so only a settling that has nearly stopped is read, from its tail.
    tail = inside & (middle >= stop - late)
    if np.count_nonzero(tail) < 10:
        raise MeasureError(f"only {np.count_nonzero(tail)} cycles in the last {late:.3g} s")
    mean = float(values[tail].mean())
    if abs(final - mean) > ahead * mean:
        raise MeasureError(f"the settling is too slow to read (tau {tau:.3g} ns, {(final - mean) / 1e6:.3g} MHz "
                           f"still to come after the last {late * 1e9:.3g} ns)")
    return mean, tau * 1e-9, mean - final


def step_fit(time, frequency, step_time, before, after):
    """Fit of a frequency step that jumps and then relaxes exponentially.

    The level before the step is the mean over `before` seconds ahead of it. After the step the
    frequency is fitted as final + jump * exp(-t / tau) over `after` seconds, skipping the first cycle.
    Returns the level before, the level right after the step, the final level and tau.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.size != frequency.size or time.size < 2:
        raise MeasureError("time and frequency must be equal arrays")
    early = (time > step_time - before) & (time < step_time)
    if np.count_nonzero(early) < 10:
        raise MeasureError("too few cycles before the step")
    initial = frequency[early].mean()
    period = 1 / initial
    if time[-1] < step_time + after - 2 * period:
        raise MeasureError("the record ends before the fit window")
    late = (time > step_time + 1.5 * period) & (time <= step_time + after)
    if np.count_nonzero(late) < 30:
        raise MeasureError("too few cycles after the step")
    # fitted in ns and in units of the frequency change, so the three parameters are of order one
    elapsed = (time[late] - step_time) * 1e9
    scale = np.ptp(frequency[late]) or 1.0
    values = (frequency[late] - initial) / scale

    def shape(t, final, jump, tau):
        return final + jump * np.exp(-t / tau)

    guess = (values[-10:].mean(), values[0] - values[-10:].mean(), elapsed[-1] / 5)
    try:
        (final, jump, tau), _ = curve_fit(shape, elapsed, values, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise MeasureError(f"the step response did not fit: {error}") from None
    residual = np.sqrt(np.mean((shape(elapsed, final, jump, tau) - values) ** 2))
    if not (0 < tau < elapsed[-1]) or residual > 0.1 * abs(final + jump):
        raise MeasureError(f"the step response fits poorly (tau {tau:.3g} ns, residual {residual:.3g})")
    final, jump, tau = initial + final * scale, jump * scale, tau * 1e-9
    return initial, final + jump, final, tau


def decay_fit(time, signal, rest, start, stop):
    """Time constant of an exponential decay towards a known rest level, from a log-linear fit."""
    _window(time, start, stop)
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    excess = np.asarray(signal, dtype=float)[inside] - rest
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the decay window")
    if np.any(excess <= 0):
        raise MeasureError("the signal reaches its rest level inside the decay window")
    slope, _ = np.polyfit(time[inside], np.log(excess), 1)
    if slope >= 0:
        raise MeasureError("the signal does not decay")
    return -1 / slope


def crossing(time, signal, level, rising=True, after=0.0):
    """The first crossing of the level in the given direction after a time."""
    edges = crossings(time, signal, level, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g} after {after:.4g} s")
    return edges[0]


def value_at(time, signal, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the waveform")
    return float(np.interp(moment, time, signal))


def pulse_width(time, signal, level, start, stop):
    """Width of the one high pulse of a logic signal that rises between start and stop."""
    _window(time, start, stop)
    rise = crossings(time, signal, level, True)
    rise = rise[(rise >= start) & (rise < stop)]
    if rise.size != 1:
        raise MeasureError(f"{rise.size} rising edges between {start:.4g} and {stop:.4g} s, one expected")
    fall = crossings(time, signal, level, False)
    fall = fall[fall > rise[0]]
    if fall.size == 0 or fall[0] > stop:
        raise MeasureError("the pulse does not end inside the window")
    return fall[0] - rise[0]


def overlap(time, first, second, level, start, stop):
    """How long both logic signals are above the level between start and stop."""
    _window(time, start, stop)
    fine = np.linspace(start, stop, max(20001, int((stop - start) / 0.1e-12) + 1))
    both = (np.interp(fine, time, first) > level) & (np.interp(fine, time, second) > level)
    return np.count_nonzero(both[:-1]) * (fine[1] - fine[0])


def blanking(difference, step, current, capacitance):
    """Blanking that makes a charge current through C_BW give the V_B step seen after a pulse pair.

    Δθ is taken to charge for the UP/DN difference less the blanking, so each step gives
    difference - step * capacitance / current.
    """
    difference, step, current = (np.asarray(value, dtype=float) for value in (difference, step, current))
    if not (difference.shape == step.shape == current.shape) or difference.size == 0:
        raise MeasureError("differences, steps and currents must be equal arrays")
    if np.any(step <= 0) or np.any(current <= 0) or capacitance <= 0:
        raise MeasureError("every step, current and the capacitance must be positive")
    return difference - step * capacitance / current


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(text, names):
    """The values printed as `name = number` for every one of the names; the last print of a name counts."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError("a printed value is not finite")
    return values


def filter_elements(high, low, f_high, f_low):
    """R, C1 and C2 of a filter whose admittance is s C2 + 1 / (R + 1 / (s C1)).

    `high` is the admittance at f_high, where C2 carries nearly all the imaginary part, and `low` the
    admittance at f_low, where R and C1 are of the same order.
    """
    if not 0 < f_low < f_high:
        raise MeasureError("the low frequency must lie below the high one")
    c2 = complex(high).imag / (2 * np.pi * f_high)
    if not c2 > 0:
        raise MeasureError("the filter shows no capacitance at ctrl")
    branch = 1 / (complex(low) - 2j * np.pi * f_low * c2)
    if not (branch.real > 0 and branch.imag < 0):
        raise MeasureError("the series branch is not a resistor and a capacitor")
    return branch.real, -1 / (2 * np.pi * f_low * branch.imag), c2


def cutoff(x, y, fraction=0.5):
    """The first x, rising, at which y has fallen below the fraction of its largest value before it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise MeasureError("x must increase along equal arrays")
    peak = np.maximum.accumulate(y)
    below = np.nonzero((y < fraction * peak) & (peak > 0))[0]
    if below.size == 0:
        raise MeasureError("the values never fall")
    first = below[0]
    level = fraction * peak[first]
    return float(x[first - 1] + (level - y[first - 1]) * (x[first] - x[first - 1]) / (y[first] - y[first - 1]))
