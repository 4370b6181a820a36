"""Fractional spurs with spread on, V_B pinned at its floor: the loop on the MASH against the same loop on
an exact fractional divider, from the same start and with the same words."""

import math

import numpy as np

from kentri.spur import phase_spur
from model.divider import FRACTION_ONE, SPREAD_CENTRE, SPREAD_HALF, SPREAD_INTEGER
from model.runs import LOCK_CYCLES, settled_loop
from model.tuning import bank_code

# Fixed fractions lie this many LSB below one, at the triangle's top, so the MASH repeats every
# 2 * 2**24 / distance cycles and its first line sits at distance / 2**24 of the reference (15.3 kHz up
# to 7.8 MHz). The largest distance still lies inside the triangle.
DISTANCES = [1 << bits for bits in range(11, 21)]

SETTLE = 1000
SHORTEST_RECORD = 2048
TRIANGLE_PERIODS = 2


def pattern_cycles(distance):
    return 2 * FRACTION_ONE // distance


def record_cycles(distance):
    return max(SHORTEST_RECORD, pattern_cycles(distance))


def start(params, mode, frequency, exact, sample, **word):
    """A loop at rest at the frequency, on the code the bank search keeps for the spread, with V_B pinned
    at once in fallback and, in adaptive mode, after the cycles that the lock detector takes."""
    code = bank_code(params, SPREAD_CENTRE * params.f_ref)
    loop = settled_loop(params, mode, frequency, code=code, exact=exact, sample=sample, **word)
    if mode == "adaptive":
        for _ in range(LOCK_CYCLES):
            loop.step()
        loop.fallback = True
    return loop


def reference_phases(loop, cycles):
    """Oscillator phase (output cycles) at each reference edge of the next cycles."""
    phases = np.empty(cycles)
    for index in range(cycles):
        loop.step()
        phases[index] = loop.ref_phase
    return phases


def fixed_phase(params, mode, distance, exact, sample=0, settle=SETTLE):
    fraction = FRACTION_ONE - distance
    frequency = 2 * (SPREAD_INTEGER + fraction / FRACTION_ONE) * params.f_ref
    loop = start(params, mode, frequency, exact, sample, integer=SPREAD_INTEGER, fraction=fraction)
    reference_phases(loop, settle)
    return reference_phases(loop, record_cycles(distance))


def fixed_spur(params, mode, distance, sample=0, settle=SETTLE):
    """Worst spur (dBc) and its offset (Hz) at one fixed fraction.

    Once settled, the loop on an exact divider puts the oscillator on a straight ramp of twice the word
    a reference cycle, so the ramp stands in for that run here. Its start drops out with the mean.
    """
    phases = fixed_phase(params, mode, distance, False, sample, settle)
    fraction = FRACTION_ONE - distance
    ramp = 2 * (SPREAD_INTEGER + fraction / FRACTION_ONE) * np.arange(phases.size)
    return phase_spur(2 * math.pi * (phases - phases[0] - ramp), params.f_ref)


def triangle_phase(params, mode, exact, sample=0, settle=SETTLE, periods=TRIANGLE_PERIODS):
    loop = start(params, mode, params.ratio * params.f_ref, exact, sample, spread=True)
    loop.triangle.position = SPREAD_HALF
    reference_phases(loop, settle)
    return reference_phases(loop, periods * 2 * SPREAD_HALF)


def triangle_difference(params, mode, sample=0, settle=SETTLE, periods=TRIANGLE_PERIODS):
    """The MASH's oscillator phase against the exact divider's (rad) at each reference edge over whole
    triangle periods."""
    return 2 * math.pi * (triangle_phase(params, mode, False, sample, settle, periods)
                          - triangle_phase(params, mode, True, sample, settle, periods))


def triangle_spur(params, mode, sample=0, settle=SETTLE, periods=TRIANGLE_PERIODS):
    """Worst line (dBc) and its offset (Hz) of the triangle's phase difference, in bins of the reference
    over the record.

    Lines at the triangle's harmonics are left out. They only reshape the spread's own lines, which lie
    on the same harmonics, and the loop's tracking of the triangle is a figure of its own.
    """
    return phase_spur(triangle_difference(params, mode, sample, settle, periods), params.f_ref,
                      skip_period=2 * SPREAD_HALF)


def sample_sweep(params, mode, sample):
    """Worst spur (dBc, Hz) over the fixed fractions and over the whole triangle for one sample of the
    skew table, and the triangle's worst line on its own harmonics."""
    fixed = max(fixed_spur(params, mode, distance, sample) for distance in DISTANCES)
    difference = triangle_difference(params, mode, sample)
    triangle = phase_spur(difference, params.f_ref, skip_period=2 * SPREAD_HALF)
    harmonics = difference.reshape(-1, 2 * SPREAD_HALF).mean(axis=0)
    return {"fixed": fixed, "triangle": triangle, "profile": phase_spur(harmonics, params.f_ref)}


def spread_spurs(params):
    """The spread spur figures of a parameter set, in dBc and kHz.

    Fallback runs every sample of the skew table. With V_B pinned both modes run the same loop, so
    adaptive mode, which differs only in how it reaches the pin, runs the sample without mismatch and
    the fallback's worst.
    """
    samples = range(max(1, len(params.skew_charge)))
    fallback = {sample: sample_sweep(params, "fallback", sample) for sample in samples}
    worst_sample = max(fallback, key=lambda sample: max(fallback[sample]["fixed"], fallback[sample]["triangle"]))
    adaptive = {sample: sample_sweep(params, "adaptive", sample) for sample in sorted({0, worst_sample})}

    def worst(runs, *kinds):
        return max(run[kind] for run in runs for kind in kinds)

    figures = {}
    for mode, results in (("adaptive", adaptive), ("fallback", fallback)):
        dbc, offset = worst(results.values(), "fixed", "triangle")
        figures[f"spur_spread_{mode}_dbc"] = dbc
        figures[f"spur_spread_{mode}_offset_khz"] = offset / 1e3
    every = [*adaptive.values(), *fallback.values()]
    for name, kinds in (("spur_spread", ("fixed", "triangle")), ("spur_spread_fixed", ("fixed",)),
                        ("spur_spread_triangle", ("triangle",)), ("spread_profile_line", ("profile",))):
        dbc, offset = worst(every, *kinds)
        figures[f"{name}_dbc"] = dbc
        figures[f"{name}_offset_khz"] = offset / 1e3
    figures["spur_spread_worst_sample"] = worst_sample
    return figures
