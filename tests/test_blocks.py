from pathlib import Path

import numpy as np
import pytest

from kentri.blocks import (blanking, crossing, cutoff, cycle_frequencies, decay_fit, filter_elements,
                           mean_frequency, overlap, pulse_width, read_figures, settled_frequency, step_fit,
                           value_at)
from kentri.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def tank(frequency, stop=70e-9, step=5.714e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, 0.4 * np.sin(2 * np.pi * frequency * time)


def pulse(time, start, width, edge=30e-12):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return VDD * (rise - fall)


# oscillator frequency

def test_mean_frequency_of_a_known_tone():
    time, signal = tank(3.5e9)
    assert mean_frequency(time, signal, 40e-9, 70e-9) == pytest.approx(3.5e9, rel=1e-5)


def test_mean_frequency_tells_apart_a_tone_at_half_the_rate():
    time, signal = tank(1.75e9)
    assert mean_frequency(time, signal, 40e-9, 70e-9) == pytest.approx(1.75e9, rel=1e-5)


def test_mean_frequency_refuses_a_truncated_run():
    time, signal = tank(3.5e9, stop=60e-9)
    with pytest.raises(MeasureError):
        mean_frequency(time, signal, 40e-9, 70e-9)


def test_mean_frequency_refuses_a_dead_oscillator():
    time, signal = tank(3.5e9)
    signal[time > 42e-9] = 0.0
    with pytest.raises(MeasureError):
        mean_frequency(time, signal, 40e-9, 70e-9)


def test_cycle_frequencies_follow_a_frequency_step():
    step = 5.714e-12
    time = np.arange(0, 40e-9, step)
    frequency = np.where(time < 20e-9, 3.4e9, 3.5e9)
    signal = np.sin(2 * np.pi * np.cumsum(frequency) * step)
    middle, values = cycle_frequencies(time, signal)
    assert values[middle < 19e-9] == pytest.approx(3.4e9, rel=1e-3)
    assert values[middle > 21e-9] == pytest.approx(3.5e9, rel=1e-3)


def relaxing(final=3.5e9, change=-8e6, tau=13e-9, stop=36e-9, step=9.524e-12):
    """A tank whose frequency relaxes exponentially towards final after start-up."""
    time = np.arange(0, stop + step / 2, step)
    frequency = final + change * np.exp(-time / tau)
    return time, 0.4 * np.sin(2 * np.pi * np.cumsum(frequency) * step)


def test_settled_frequency_reads_the_final_frequency_and_tau():
    final, tau, left = settled_frequency(*relaxing(), 8e-9, 35e-9)
    assert final == pytest.approx(3.5e9, abs=0.1e6)
    assert tau == pytest.approx(13e-9, rel=0.05)
    assert left == pytest.approx(-8e6 * np.exp(-35 / 13), rel=0.1)


def test_settled_frequency_keeps_the_sign_of_an_upward_settling():
    final, _, left = settled_frequency(*relaxing(final=3.3e9, change=6e6, tau=9e-9), 8e-9, 35e-9)
    assert final == pytest.approx(3.3e9, abs=0.1e6)
    assert left > 0


def test_settled_frequency_tells_apart_a_tone_at_half_the_rate():
    final, _, _ = settled_frequency(*relaxing(final=1.75e9, change=-4e6), 8e-9, 35e-9)
    assert final == pytest.approx(1.75e9, abs=0.1e6)


def test_settled_frequency_refuses_a_truncated_run():
    with pytest.raises(MeasureError):
        settled_frequency(*relaxing(stop=30e-9), 8e-9, 35e-9)


def test_settled_frequency_refuses_a_dead_oscillator():
    time, signal = relaxing()
    signal[time > 20e-9] = 0.0
    with pytest.raises(MeasureError):
        settled_frequency(time, signal, 8e-9, 35e-9)


def test_settled_frequency_refuses_a_drift_that_does_not_settle():
    with pytest.raises(MeasureError):
        settled_frequency(*relaxing(change=-40e6, tau=400e-9), 8e-9, 35e-9)


def test_settled_frequency_places_a_settling_slower_than_its_window():
    final, tau, left = settled_frequency(*relaxing(final=3.0e9, change=-2e6, tau=35e-9), 8e-9, 35e-9)
    assert final == pytest.approx(3.0e9, abs=0.25e6)
    assert tau > 27e-9
    assert left == pytest.approx(-2e6 * np.exp(-1), rel=0.15)


def test_settled_frequency_reads_a_nearly_stopped_settling_from_its_tail():
    final, _, left = settled_frequency(*relaxing(final=3.0e9, change=-0.3e6, tau=300e-9), 8e-9, 35e-9)
    tail = np.linspace(23e-9, 35e-9, 1001)
    assert final == pytest.approx(3.0e9 - 0.3e6 * np.exp(-tail / 300e-9).mean(), abs=20e3)
    assert abs(left) < 2e-4 * final


def test_settled_frequency_refuses_a_slow_settling_with_much_still_to_come():
    with pytest.raises(MeasureError):
        settled_frequency(*relaxing(final=3.0e9, change=-4e6, tau=100e-9), 8e-9, 35e-9)
    with pytest.raises(MeasureError):
        settled_frequency(*relaxing(final=3.0e9, change=-2e6, tau=60e-9), 8e-9, 35e-9)


def test_settled_frequency_reports_a_large_change_left_past_its_window():
    final, _, left = settled_frequency(*relaxing(final=3.0e9, change=-20e6, tau=50e-9), 8e-9, 35e-9)
    assert abs(left) > 1e-3 * final


# ctrl step

def stepped(before=3.471e9, fast=15e6, slow=3e6, tau=20e-9, at=60e-9, stop=140e-9):
    """Per-cycle frequencies that jump by `fast` at the step and creep on by `slow` with tau."""
    time = np.arange(0, stop, 1 / before)
    change = np.where(time > at, fast + slow * (1 - np.exp(-(time - at) / tau)), 0.0)
    return time, before + change


def test_step_fit_recovers_jump_final_and_tau():
    initial, jump, final, tau = step_fit(*stepped(), 60e-9, 20e-9, 80e-9)
    assert initial == pytest.approx(3.471e9, abs=1e3)
    assert jump - initial == pytest.approx(15e6, rel=0.01)
    assert final - initial == pytest.approx(18e6, rel=0.01)
    assert tau == pytest.approx(20e-9, rel=0.02)


def test_step_fit_tells_an_overshoot_from_a_creep():
    initial, jump, final, tau = step_fit(*stepped(fast=22e6, slow=-4e6, tau=10e-9), 60e-9, 20e-9, 80e-9)
    assert (jump - initial) / (final - initial) == pytest.approx(22 / 18, rel=0.01)
    assert tau == pytest.approx(10e-9, rel=0.02)


def test_step_fit_keeps_the_sign_of_a_downward_step():
    initial, jump, final, _ = step_fit(*stepped(fast=-15e6, slow=-3e6), 60e-9, 20e-9, 80e-9)
    assert jump - initial == pytest.approx(-15e6, rel=0.01)
    assert final - initial == pytest.approx(-18e6, rel=0.01)


def test_step_fit_refuses_a_record_that_stops_early():
    with pytest.raises(MeasureError):
        step_fit(*stepped(stop=100e-9), 60e-9, 20e-9, 80e-9)


# V_B decay and levels

def test_decay_fit_reads_the_time_constant():
    time = np.linspace(0, 1.2e-6, 2001)
    vb = 0.254 + 0.17 * np.exp(-time / 2.6e-6)
    assert decay_fit(time, vb, 0.254, 0.1e-6, 1.2e-6) == pytest.approx(2.6e-6, rel=1e-3)


def test_decay_fit_takes_the_rest_level_not_the_floor():
    time = np.linspace(0, 1.2e-6, 2001)
    vb = 0.192 + 0.17 * np.exp(-time / 2.48e-6)
    assert decay_fit(time, vb, 0.192, 0.52e-6, 1.2e-6) == pytest.approx(2.48e-6, rel=1e-3)
    assert decay_fit(time, vb, 0.181, 0.52e-6, 1.2e-6) > 1.05 * 2.48e-6


def test_decay_fit_refuses_a_rise():
    time = np.linspace(0, 1.2e-6, 2001)
    vb = 0.254 + 0.17 * (2 - np.exp(-time / 2.6e-6))
    with pytest.raises(MeasureError):
        decay_fit(time, vb, 0.254, 0.1e-6, 1.2e-6)


def test_decay_fit_refuses_a_signal_at_the_floor():
    time = np.linspace(0, 1.2e-6, 2001)
    with pytest.raises(MeasureError):
        decay_fit(time, np.full_like(time, 0.254), 0.254, 0.1e-6, 1.2e-6)


def test_crossing_in_each_direction_and_the_level_there():
    time = np.linspace(0, 700e-9, 7001)
    ramp = np.interp(time, [0, 300e-9, 400e-9, 700e-9], [0.25, 0.85, 0.85, 0.25])
    wide = np.where((ramp > 0.36) & (time < 350e-9) | (ramp > 0.29) & (time >= 350e-9), VDD, 0.0)
    assert value_at(time, ramp, crossing(time, wide, VDD / 2, True)) == pytest.approx(0.36, abs=2e-3)
    assert value_at(time, ramp, crossing(time, wide, VDD / 2, False)) == pytest.approx(0.29, abs=2e-3)


def test_crossing_refuses_a_signal_that_never_switches():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        crossing(time, np.zeros_like(time), VDD / 2)


def test_cutoff_finds_where_a_current_collapses():
    vb = np.linspace(0.1, 1.1, 201)
    charge = np.where(vb < 0.387, 400e-6 - 200e-6 * vb, 0.0)
    assert cutoff(vb, charge) == pytest.approx(0.387, abs=5e-3)


def test_cutoff_refuses_a_current_that_never_falls():
    vb = np.linspace(0.1, 1.1, 201)
    with pytest.raises(MeasureError):
        cutoff(vb, 400e-6 - 100e-6 * vb)


# detector timing

def test_pulse_width_and_overlap_of_up_and_dn():
    time = np.arange(0, 5e-9, 1e-12)
    up = pulse(time, 1e-9, 575e-12)
    dn = pulse(time, 1.412e-9, 163e-12)
    assert pulse_width(time, up, VDD / 2, 0.7e-9, 4e-9) == pytest.approx(575e-12, abs=1e-12)
    assert pulse_width(time, dn, VDD / 2, 0.7e-9, 4e-9) == pytest.approx(163e-12, abs=1e-12)
    assert overlap(time, up, dn, VDD / 2, 0.7e-9, 4e-9) == pytest.approx(163e-12, abs=1e-12)
    assert overlap(time, dn, up, VDD / 2, 0.7e-9, 4e-9) == pytest.approx(163e-12, abs=1e-12)


def test_pulse_width_refuses_two_pulses_or_an_open_one():
    time = np.arange(0, 5e-9, 1e-12)
    twice = pulse(time, 1e-9, 200e-12) + pulse(time, 2e-9, 200e-12)
    with pytest.raises(MeasureError):
        pulse_width(time, twice, VDD / 2, 0.7e-9, 4e-9)
    with pytest.raises(MeasureError):
        pulse_width(time, pulse(time, 3.5e-9, 1e-9), VDD / 2, 0.7e-9, 4e-9)


def test_blanking_of_known_charge_steps():
    difference = np.array([609e-12, 1009e-12])
    current = np.array([455e-6, 430e-6])
    step = current * (difference - 120e-12) / 11.6e-12
    assert blanking(difference, step, current, 11.6e-12) == pytest.approx([120e-12, 120e-12], rel=1e-6)


def test_blanking_grows_when_the_step_shrinks():
    small, large = blanking([609e-12, 609e-12], [10e-3, 20e-3], [455e-6, 455e-6], 11.6e-12)
    assert small > large


def test_blanking_refuses_a_step_without_charge():
    with pytest.raises(MeasureError):
        blanking([609e-12], [-0.2e-3], [455e-6], 11.6e-12)
    with pytest.raises(MeasureError):
        blanking([609e-12, 1009e-12], [20e-3], [455e-6], 11.6e-12)


# loop filter

def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + 1 / (r + 1 / (s * c1))


@pytest.mark.parametrize("r", [8e3, 4.2e3])
def test_filter_elements_of_a_known_filter(r):
    found = filter_elements(admittance(100e6, r, 90e-12, 4.5e-12), admittance(100e3, r, 90e-12, 4.5e-12), 100e6, 100e3)
    assert found == pytest.approx((r, 90e-12, 4.5e-12), rel=2e-3)


def test_filter_elements_do_not_swap_the_capacitors():
    r, c1, c2 = filter_elements(admittance(100e6, 8e3, 4.5e-12, 90e-12), admittance(100e3, 8e3, 4.5e-12, 90e-12),
                                100e6, 100e3)
    assert c2 > 50e-12 and c1 < 10e-12


def test_filter_elements_refuse_swapped_frequencies():
    with pytest.raises(MeasureError):
        filter_elements(admittance(100e3, 8e3, 90e-12, 4.5e-12), admittance(100e6, 8e3, 90e-12, 4.5e-12), 100e3, 100e6)


def test_filter_elements_from_a_simulator_log():
    text = (CASES / "model_filter_output.txt").read_text()
    names = [f"{part}_{mode}_{label}" for part in ("re", "im") for mode in ("narrow", "wide") for label in ("high", "low")]
    values = read_figures(text, names)
    narrow = filter_elements(complex(values["re_narrow_high"], values["im_narrow_high"]),
                             complex(values["re_narrow_low"], values["im_narrow_low"]), 100e6, 100e3)
    wide = filter_elements(complex(values["re_wide_high"], values["im_wide_high"]),
                           complex(values["re_wide_low"], values["im_wide_low"]), 100e6, 100e3)
    assert narrow[0] == pytest.approx(8.0e3, rel=0.02)
    assert wide[0] == pytest.approx(4.19e3, rel=0.02)
    assert narrow[1] == pytest.approx(90e-12, rel=0.02)
    assert narrow[2] == pytest.approx(4.54e-12, rel=0.02)


# printed figures

def test_read_figures_takes_the_last_print_of_each_name():
    values = read_figures("ivco = 1e-4\nnoise line\nvmid = 0.57\nivco = 2.0e-4\n", ["ivco", "vmid"])
    assert values == {"ivco": 2.0e-4, "vmid": 0.57}


def test_read_figures_refuses_a_missing_name():
    with pytest.raises(MeasureError):
        read_figures("ivco = 1e-4\n", ["ivco", "vmid"])


def test_read_figures_refuses_a_garbled_value():
    with pytest.raises(MeasureError):
        read_figures("ivco = 1e-4\nvmid = nan\n", ["ivco", "vmid"])
    with pytest.raises(MeasureError):
        read_figures("ivco = 1e-4\nvmid = 0.5.7\n", ["ivco", "vmid"])
