"""Edge timing figures of a locked loop: frequency error, phase wander, starting phase error."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, signal, name):
    """time and signal as float arrays, refused unless equal, finite and in increasing time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"time and {name} must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, found by linear interpolation between samples."""
    time, signal = _waveform(time, signal, "the waveform")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def _nearest(edges, moments):
    """For each moment, the edge nearest to it."""
    place = np.clip(np.searchsorted(edges, moments), 1, len(edges) - 1)
    before, after = edges[place - 1], edges[place]
    return np.where(moments - before <= after - moments, before, after)


def lock_figures(time, ref, fb, outp, outn, vdd, ratio, cycles=32, stop=None):
    """Lock figures of a run.

    error_ppm is the mean output frequency over the last `cycles` reference cycles against ratio times the
    reference frequency, as a magnitude. wander_ps is the peak-to-peak spread of the delay from each of the
    last `cycles` reference edges to the nearest feedback edge. start_error_ps is that delay, as a
    magnitude, at the first reference edge that has a feedback edge within half a reference period.
    `stop` is the time the run was asked to reach; a waveform that ends short of it is refused.
    """
    time = np.asarray(time, dtype=float)
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the waveform ends at {time[-1]:.4g} s, short of {stop:.4g} s")
    # A reference edge counts once the reference has been low, so the buffer's settling from its
    # start state is not taken for one.
    ref_edges = crossings(time, ref, vdd / 2)
    low = np.nonzero(np.asarray(ref, dtype=float) < 0.1 * vdd)[0]
    ref_edges = ref_edges[ref_edges > time[low[0]]] if low.size else ref_edges[:0]
    fb_edges = crossings(time, fb, vdd / 2)
    out_edges = crossings(time, np.asarray(outp) - np.asarray(outn), 0.0)
    if len(ref_edges) < cycles + 2:
        raise MeasureError(f"only {len(ref_edges)} reference edges, and {cycles + 2} are needed")
    if len(fb_edges) < cycles + 2:
        raise MeasureError(f"only {len(fb_edges)} feedback edges, and {cycles + 2} are needed")
    period = np.median(np.diff(ref_edges))

    # The window runs from the first output edge after one reference edge to the first after another,
    # 32 cycles later, so ripple within a reference cycle falls out of the mean.
    last_edge = len(ref_edges) - 1 if out_edges.size and out_edges[-1] > ref_edges[-1] else len(ref_edges) - 2
    start, end = ref_edges[last_edge - cycles], ref_edges[last_edge]
    first, final = np.searchsorted(out_edges, [start, end])
    if final >= len(out_edges):
        raise MeasureError("the output stops before the end of the window")
    counted = final - first
    expected = ratio * cycles
    if not 0.9 * expected < counted < 1.1 * expected:
        raise MeasureError(f"{counted} output cycles in the window, against about {expected:.0f}")
    output = counted / (out_edges[final] - out_edges[first])
    reference = cycles / (end - start)
    error_ppm = abs(output / (ratio * reference) - 1) * 1e6

    last = ref_edges[-cycles:]
    if fb_edges[-1] < last[-1] - period / 2:
        raise MeasureError("the feedback edges stop before the end of the window")
    delays = _nearest(fb_edges, last) - last
    if np.max(np.abs(delays)) > period / 2:
        raise MeasureError("a reference edge in the window has no feedback edge within half a period")
    wander_ps = (delays.max() - delays.min()) * 1e12

    nearest = _nearest(fb_edges, ref_edges)
    paired = np.nonzero(np.abs(nearest - ref_edges) <= period / 2)[0]
    if paired.size == 0:
        raise MeasureError("no reference edge has a feedback edge within half a period")
    start_error_ps = abs(nearest[paired[0]] - ref_edges[paired[0]]) * 1e12
    return {"error_ppm": error_ppm, "wander_ps": wander_ps, "start_error_ps": start_error_ps}


def hold_figures(time, ref, fb, ctrl, vdd, cycles=32):
    """Ripple and offset in lock, over the last `cycles` reference cycles.

    ctrl_ripple_mv is the largest peak-to-peak of ctrl within one reference cycle. static_offset_ps is
    the mean delay from each reference edge to the nearest feedback edge, positive when fb lags.
    """
    time = np.asarray(time, dtype=float)
    ctrl = np.asarray(ctrl, dtype=float)
    if ctrl.shape != time.shape:
        raise MeasureError("ctrl and time must be equal arrays")
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"only {len(ref_edges)} reference edges, and {cycles + 1} are needed")
    if len(fb_edges) < cycles:
        raise MeasureError(f"only {len(fb_edges)} feedback edges, and {cycles} are needed")
    period = np.median(np.diff(ref_edges))

    bounds = ref_edges[-cycles - 1:]
    ripple = 0.0
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (time > start) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("a reference cycle holds too few ctrl samples")
        values = np.concatenate([ctrl[inside], np.interp([start, end], time, ctrl)])
        ripple = max(ripple, np.ptp(values))

    last = ref_edges[-cycles:]
    if fb_edges[-1] < last[-1] - period / 2:
        raise MeasureError("the feedback edges stop before the end of the window")
    delays = _nearest(fb_edges, last) - last
    if np.max(np.abs(delays)) > period / 2:
        raise MeasureError("a reference edge in the window has no feedback edge within half a period")
    return {"ctrl_ripple_mv": ripple * 1e3, "static_offset_ps": float(np.mean(delays)) * 1e12}


def phase_edges(time, lead, start, reference):
    """Rising fb edges of a phase-domain oscillator, read from its phase node.

    The divided output rises where reference * (time - start + lead) is a whole number, with lead in
    seconds. lead is an integral and smooth, so interpolating the cycle count between samples is exact
    to far below a picosecond, where the fb waveform carries the time grid's error.
    """
    time, lead = _waveform(time, lead, "the phase node")
    count = reference * (time - start + lead)
    if np.any(np.diff(count) <= 0):
        raise MeasureError("the oscillator's phase does not advance at every step")
    whole = np.arange(np.ceil(count[0]), np.floor(count[-1]) + 1)
    return np.interp(whole, count, time)


def cycle_counts(out_edges, marks):
    """Output cycles between each pair of consecutive marks (fb edges, say), as a divider counts them.

    The count runs between points half an output cycle away from the output edges, placed by the
    circular mean of each mark's lag behind the output edge before it. A mark that falls close to an
    output edge therefore cannot shift a count by one.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if out_edges.size < 2 or marks.size < 2:
        raise MeasureError("two output edges and two marks at least are needed")
    if np.any(np.diff(out_edges) <= 0) or np.any(np.diff(marks) <= 0):
        raise MeasureError("the edges do not increase")
    period = float(np.median(np.diff(out_edges)))
    place = np.searchsorted(out_edges, marks) - 1
    if place[0] < 0 or marks[-1] > out_edges[-1]:
        raise MeasureError("the output edges do not cover the marks")
    angle = 2 * np.pi * (marks - out_edges[place]) / period
    lag = float(np.angle(np.mean(np.exp(1j * angle)))) / (2 * np.pi) * period
    bounds = marks - lag - period / 2
    if bounds[0] < out_edges[0]:
        raise MeasureError("the first mark has no output cycle before it")
    return np.diff(np.searchsorted(out_edges, bounds))
