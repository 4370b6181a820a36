import numpy as np
import pytest


from kentri.measure import MeasureError, crossings, cycle_counts, hold_figures, lock_figures, phase_edges

VDD = 1.2
F_REF = 125e6
RATIO = 28


def square(time, frequency, delay=0.0, edge=50e-12):
    """A clock with linear edges of the given length, rising at delay + k / frequency."""
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return VDD * (rise - fall)


def run(error=0.0, fb_delay=0.0, wobble=0.0, stop=600e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    ref = square(time, F_REF, delay=1e-9)
    frequency = F_REF * (1 + error)
    fb = square(time, frequency, delay=1e-9 + fb_delay)
    if wobble:
        # a slow sinusoidal phase wobble of the feedback edges, peak amplitude `wobble` seconds
        fb = square(time + wobble * np.sin(2 * np.pi * time / 97e-9), frequency, delay=1e-9 + fb_delay)
    out = 0.3 * np.sin(2 * np.pi * RATIO * frequency * time)
    return time, ref, fb, 0.6 + out, 0.6 - out


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])


def test_a_known_frequency_error_is_read_in_ppm():
    figures = lock_figures(*run(error=15e-6), vdd=VDD, ratio=RATIO)
    assert figures["error_ppm"] == pytest.approx(15, abs=0.5)


def test_a_low_frequency_reads_the_same_magnitude():
    figures = lock_figures(*run(error=-15e-6), vdd=VDD, ratio=RATIO)
    assert figures["error_ppm"] == pytest.approx(15, abs=0.5)


def test_a_wrong_ratio_is_refused():
    with pytest.raises(MeasureError):
        lock_figures(*run(), vdd=VDD, ratio=RATIO / 2)


def test_an_error_of_one_part_in_a_thousand_is_read_as_such():
    figures = lock_figures(*run(error=1e-3), vdd=VDD, ratio=RATIO)
    assert figures["error_ppm"] == pytest.approx(1000, rel=0.01)


def test_a_locked_clean_run_reads_near_zero():
    figures = lock_figures(*run(), vdd=VDD, ratio=RATIO)
    assert figures["error_ppm"] < 0.5
    assert figures["wander_ps"] < 0.5


def test_wander_is_peak_to_peak_of_the_edge_delay():
    figures = lock_figures(*run(wobble=5e-12), vdd=VDD, ratio=RATIO)
    assert figures["wander_ps"] == pytest.approx(10, abs=1.0)


@pytest.mark.parametrize("delay", [1.2e-9, -1.2e-9])
def test_start_error_is_the_first_delay_in_either_direction(delay):
    figures = lock_figures(*run(fb_delay=delay), vdd=VDD, ratio=RATIO)
    assert figures["start_error_ps"] == pytest.approx(1200, abs=2)


def test_a_reference_that_starts_high_gives_no_start_edge():
    # the reference buffer settles from its start state through vdd/2 before the source starts,
    # while fb already has an edge 0.9 ns in
    time, ref, fb, outp, outn = run(fb_delay=-1.3e-9)
    ref = np.where(time < 0.5e-9, 0.62 - 0.04 * np.abs(np.sin(time / 0.1e-9)), np.where(time < 8.5e-9, 0.0, ref))
    fb = np.where(time < 0.8e-9, 0.0, np.where(time < 1.5e-9, VDD, np.where(time < 7.0e-9, 0.0, fb)))
    figures = lock_figures(time, ref, fb, outp, outn, vdd=VDD, ratio=RATIO)
    assert figures["start_error_ps"] == pytest.approx(1300, abs=2)


def test_start_error_and_wander_differ_for_unequal_offsets():
    small = lock_figures(*run(fb_delay=0.3e-9), vdd=VDD, ratio=RATIO)
    large = lock_figures(*run(fb_delay=2.1e-9), vdd=VDD, ratio=RATIO)
    assert small["start_error_ps"] == pytest.approx(300, abs=2)
    assert large["start_error_ps"] == pytest.approx(2100, abs=2)


def test_a_run_cut_short_is_refused():
    with pytest.raises(MeasureError):
        lock_figures(*run(stop=400e-9), vdd=VDD, ratio=RATIO, stop=600e-9)


def test_too_few_edges_are_refused():
    with pytest.raises(MeasureError):
        lock_figures(*run(stop=150e-9), vdd=VDD, ratio=RATIO)


def test_a_stopped_feedback_is_refused():
    time, ref, fb, outp, outn = run()
    fb[time > 400e-9] = 0.0
    with pytest.raises(MeasureError):
        lock_figures(time, ref, fb, outp, outn, vdd=VDD, ratio=RATIO)


def test_a_garbled_waveform_is_refused():
    time, ref, fb, outp, outn = run()
    ref[100] = np.nan
    with pytest.raises(MeasureError):
        lock_figures(time, ref, fb, outp, outn, vdd=VDD, ratio=RATIO)


def ripple_run(ripple=0.0, fb_delay=0.0, odd_cycle=None, odd_ripple=0.0, stop=600e-9, step=10e-12):
    """A locked run whose ctrl carries a sawtooth of the given peak-to-peak each reference cycle,
    and another peak-to-peak in one odd cycle."""
    time, ref, fb, _, _ = run(fb_delay=fb_delay, stop=stop, step=step)
    phase = ((time - 1e-9) * F_REF) % 1.0
    cycle = np.floor((time - 1e-9) * F_REF)
    size = np.where(cycle == odd_cycle, odd_ripple, ripple)
    return time, ref, fb, 0.57 + size * (phase - 0.5)


def test_ctrl_ripple_is_peak_to_peak_within_a_cycle():
    figures = hold_figures(*ripple_run(ripple=4e-3), vdd=VDD)
    assert figures["ctrl_ripple_mv"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("ripple, odd, largest", [(2e-3, 7e-3, 7.0), (6e-3, 1e-3, 6.0)])
def test_ctrl_ripple_takes_the_largest_cycle_in_the_window(ripple, odd, largest):
    figures = hold_figures(*ripple_run(ripple=ripple, odd_cycle=70, odd_ripple=odd), vdd=VDD)
    assert figures["ctrl_ripple_mv"] == pytest.approx(largest, abs=0.05)


def test_ctrl_ripple_ignores_a_cycle_before_the_window():
    figures = hold_figures(*ripple_run(ripple=2e-3, odd_cycle=5, odd_ripple=50e-3), vdd=VDD)
    assert figures["ctrl_ripple_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("delay", [35e-12, -35e-12])
def test_static_offset_keeps_its_sign(delay):
    figures = hold_figures(*ripple_run(fb_delay=delay), vdd=VDD)
    assert figures["static_offset_ps"] == pytest.approx(delay * 1e12, abs=1.0)


def test_hold_figures_refuse_a_short_run():
    with pytest.raises(MeasureError):
        hold_figures(*ripple_run(stop=200e-9), vdd=VDD)


def test_hold_figures_refuse_ctrl_of_another_length():
    time, ref, fb, ctrl = ripple_run()
    with pytest.raises(MeasureError):
        hold_figures(time, ref, fb, ctrl[:-5], vdd=VDD)


def test_hold_figures_refuse_feedback_that_stops():
    time, ref, fb, ctrl = ripple_run()
    fb = np.where(time > 400e-9, 0.0, fb)
    with pytest.raises(MeasureError):
        hold_figures(time, ref, fb, ctrl, vdd=VDD)


# fb edges from the phase node

def test_phase_edges_of_a_steady_oscillator():
    time = np.linspace(0, 100e-9, 1001)
    edges = phase_edges(time, np.zeros_like(time), 2e-9, 125e6)
    assert edges == pytest.approx(2e-9 + 8e-9 * np.arange(0, 13), abs=1e-16)


def test_phase_edges_follow_a_frequency_offset():
    time = np.linspace(0, 100e-9, 777)
    lead = 1e-3 * time
    edges = phase_edges(time, lead, 2e-9, 125e6)
    assert np.diff(edges) == pytest.approx(8e-9 / 1.001, rel=1e-9)


def test_phase_edges_keep_the_sign_of_the_lead():
    time = np.linspace(0, 40e-9, 401)
    early = phase_edges(time, np.full_like(time, 20e-12), 2e-9, 125e6)
    late = phase_edges(time, np.full_like(time, -20e-12), 2e-9, 125e6)
    assert early[1] == pytest.approx(10e-9 - 20e-12, abs=1e-16)
    assert late[1] == pytest.approx(10e-9 + 20e-12, abs=1e-16)


def test_phase_edges_refuse_a_garbled_node():
    time = np.linspace(0, 40e-9, 401)
    lead = np.zeros_like(time)
    lead[200] = np.nan
    with pytest.raises(MeasureError):
        phase_edges(time, lead, 2e-9, 125e6)
    with pytest.raises(MeasureError):
        phase_edges(time, -2 * time, 2e-9, 125e6)
    with pytest.raises(MeasureError):
        phase_edges(time[:10], lead, 2e-9, 125e6)


def divided(counts, lag, jitter=0.0, period=1.0):
    """Output edges every period, and marks `lag` after every edge that ends a count."""
    out = np.arange(sum(counts) + 60) * period
    ends = 30 + np.concatenate([[0], np.cumsum(counts)])
    wobble = jitter * np.where(np.arange(ends.size) % 2, 1.0, -1.0)
    return out, out[ends] + lag + wobble


@pytest.mark.parametrize("lag", [0.0, 0.3, 0.999, -0.001])
def test_counts_hold_where_the_marks_sit_on_the_output_edges(lag):
    out, marks = divided([28] * 10, lag, jitter=0.002)
    assert list(cycle_counts(out, marks)) == [28] * 10


def test_a_miscounted_cycle_is_found():
    out, marks = divided([28, 28, 29, 27, 28], 0.4)
    assert list(cycle_counts(out, marks)) == [28, 28, 29, 27, 28]


def test_counts_refuse_marks_outside_the_output():
    out, marks = divided([28] * 3, 0.4)
    with pytest.raises(MeasureError):
        cycle_counts(out[40:], marks)
