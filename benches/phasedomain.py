"""Phase-domain oscillator in loop benches: the step guard on the reference edges, and fb read from the phase node."""

import os

import numpy as np

from kentri import measure

MODEL = "benches/models/phase_domain.sp"

# The divided edge stands in for the counter's q2, which feeds the fb driver. In the divider bench's chain,
# with fb loaded as at the top level, q2 falls in these 10-90% times at the typical, slow and fast
# corners (scripts/counter_edges.py). They are taken by transistor corner, so a crossing that keeps
# the corner's transistors keeps its edge.
Q2_FALL = {"tt": 85e-12, "ss": 119e-12, "ff": 64e-12}

# The oscillator's edge is a function of time with no breakpoints of its own, so a long step across it
# moved single fb edges by up to 9 ps where a reference edge lay near, and by several ps elsewhere.
# guard_source puts breakpoints every GUARD_SPACING within GUARD_WINDOW of each edge it is given, the
# places where fb's divided edges lie in lock. At fixed ctrl with fb up to 40 ps from the reference,
# the fb waveform then stays within 0.5 ps of the phase node over 200 cycles at typical. fb edges
# outside the windows stay coarse, so lock figures are read from the phase node.
GUARD_WINDOW = 100e-12
GUARD_SPACING = 10e-12


def guard_source(edges, window=GUARD_WINDOW, spacing=GUARD_SPACING):
    """Deck lines of a PWL source with breakpoints around each of the edges.

    The points lie on one grid, so windows that overlap never put two breakpoints a few fs apart,
    which would force steps of a tenth of that gap.
    """
    edges = np.asarray(edges, dtype=float)
    reach = int(round(window / spacing))
    centres = np.round(edges / spacing).astype(np.int64)
    slots = np.unique((centres[:, None] + np.arange(-reach, reach + 1)[None, :]).ravel())
    slots = slots[slots >= 0]
    points = [f"{slot * spacing:.6e} {slot % 2}" for slot in slots]
    lines = ["vguard guard 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines[-1] += ")"
    return lines + ["rguard guard 0 1k"]


def edge_guard(rising, period):
    """The guard around an oscillator's rising edges and the falling edges between them.

    The falling edge needs its guard too: a 1 ns step across it stopped a slow mismatch sample of the
    pfdcp bench with a time step too small in the kit buffer that fb then left through.
    """
    rising = np.asarray(rising, dtype=float)
    return guard_source(np.concatenate([rising, rising + period / 2]))


def lead_node(instance):
    """The phase node of a phase_oscillator instance, in ns of lead."""
    return f"{instance}.xcore.lead"


def fb_edges(vectors, instance, start, reference):
    """Rising fb edges of the instance, before its fb driver, read from its phase node."""
    key = f"v({lead_node(instance)})"
    if key not in vectors:
        raise measure.MeasureError(f"the run saved no phase node {key}")
    return measure.phase_edges(vectors["time"], 1e-9 * np.asarray(vectors[key]), start, reference)


def q2_edge():
    """The q2 edge time of the transistor corner that signoff runs, for the oscillator's edge parameter."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if process not in Q2_FALL:
        raise measure.MeasureError(f"no q2 edge time is known for the transistor corner {process}")
    return Q2_FALL[process]
