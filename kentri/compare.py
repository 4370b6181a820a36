"""Reference-sampled phase error of a loop run, and its difference from a model's response."""

import numpy as np

from kentri.measure import MeasureError, crossings


class CompareError(MeasureError):
    pass


def sampled_errors(ref_edges, fb_edges, period):
    """fb edge minus reference edge for every reference edge, each paired with its nearest fb edge.

    A reference edge without an fb edge within half a period, or edges that are not finite or not
    increasing, raise.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise CompareError("no reference or no fb edges")
    for name, edges in (("reference", ref_edges), ("fb", fb_edges)):
        if not np.all(np.isfinite(edges)):
            raise CompareError(f"a {name} edge is not finite")
        if np.any(np.diff(edges) <= 0):
            raise CompareError(f"the {name} edges do not increase")
    if not period > 0:
        raise CompareError("the period must be positive")

    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[np.minimum(place - 1, fb_edges.size - 1)]
    after = fb_edges[np.minimum(place, fb_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    errors = nearest - ref_edges
    lonely = np.nonzero(np.abs(errors) > period / 2)[0]
    if lonely.size:
        raise CompareError(f"reference edge {lonely[0]} has no fb edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise CompareError("two reference edges share one fb edge")
    return errors


def run_errors(time, ref, fb, level, period, expected, stop, start=0.0):
    """Per-cycle phase error of a transient run, from its reference and fb waveforms.

    `expected` is the number of reference edges the bench drove after `start`, and `stop` the time it
    asked the run to reach; a run that ends early or shows another number of reference edges raises.
    Crossings before `start` are dropped, because the reference driver settles at power-up.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        raise CompareError(f"the run ends at {time[-1] if time.size else 0:.4g} s, short of {stop:.4g} s")
    ref_edges = crossings(time, ref, level)
    ref_edges = ref_edges[ref_edges >= start]
    fb_edges = crossings(time, fb, level)
    if ref_edges.size != expected:
        raise CompareError(f"{ref_edges.size} reference edges, and the bench drove {expected}")
    return ref_edges, sampled_errors(ref_edges, fb_edges, period)


def difference(transistor, model, step):
    """Largest |transistor - model| of two per-cycle phase error records, in percent of the step.

    Returns error_pct, the cycle where it falls (worst_cycle), and the largest magnitude of each
    record in ps (peak_transistor_ps, peak_model_ps).
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or transistor.size != model.size:
        raise CompareError(f"the records differ in length ({transistor.size} and {model.size} cycles)")
    if transistor.size == 0:
        raise CompareError("the records are empty")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise CompareError("a phase error is not finite")
    if not (np.isfinite(step) and step != 0):
        raise CompareError("the step must be finite and non-zero")
    gap = np.abs(transistor - model)
    worst = int(np.argmax(gap))
    return {
        "error_pct": float(100 * gap[worst] / abs(step)),
        "worst_cycle": worst,
        "peak_transistor_ps": float(np.max(np.abs(transistor)) * 1e12),
        "peak_model_ps": float(np.max(np.abs(model)) * 1e12),
    }
