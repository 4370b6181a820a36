"""Reference spur of the oscillator from the ripple on its tuning voltage, read as narrow-band FM."""

import numpy as np


class SpurError(ValueError):
    pass


def tone_amplitude(time, signal, frequency, cycles, end=None, points=2000):
    """Peak amplitude of the component at `frequency` over the last `cycles` whole periods before `end`.

    The waveform is resampled by linear interpolation at the midpoints of `points` equal steps a
    period, so the window holds exactly `cycles` periods and every harmonic of `frequency` falls on
    its own bin with no leakage from the window. A constant and a straight line are fitted together
    with the tone, because the straight line is not orthogonal to the sine over the window, so a
    slowly settling level would otherwise leak into the tone.
    """
    if time is None or signal is None:
        raise SpurError("no waveform was given")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SpurError("time and signal must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SpurError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not increase at every point")
    if not (frequency > 0 and points >= 16):
        raise SpurError("the frequency must be positive and a cycle needs at least 16 points")
    if cycles < 1 or int(cycles) != cycles:
        raise SpurError(f"the window must hold a whole number of cycles, not {cycles}")
    period = 1 / frequency
    end = time[-1] if end is None else float(end)
    start = end - cycles * period
    # a small tolerance so that a window ending exactly on the last point is still whole
    if start < time[0] - 1e-6 * period or end > time[-1] + 1e-6 * period:
        raise SpurError(f"the waveform covers {(time[-1] - time[0]) / period:.2f} periods, "
                        f"and {cycles} whole periods are needed before {end:.6g} s")

    count = int(cycles) * points
    step = (end - start) / count
    grid = start + (np.arange(count) + 0.5) * step
    values = np.interp(grid, time, signal)

    angle = 2 * np.pi * frequency * (grid - start)
    slope = (grid - (start + end) / 2) / (end - start)
    basis = np.column_stack([np.ones(count), slope, np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(weights[2], weights[3]))


def spur_dbc(amplitude, kvco, frequency):
    """Sideband of a tone of peak `amplitude` on the tuning input, in dBc, with gain `kvco` in Hz/V."""
    if not (np.isfinite(amplitude) and amplitude >= 0):
        raise SpurError(f"the amplitude {amplitude} is not a finite magnitude")
    if not (kvco > 0 and frequency > 0):
        raise SpurError("Kvco and the frequency must be positive")
    if amplitude == 0:
        raise SpurError("the tone is exactly zero, which no simulated waveform gives")
    deviation = kvco * amplitude
    index = deviation / frequency
    return float(20 * np.log10(index / 2))


def reference_spur(time, ctrl, kvco, frequency=125e6, cycles=32, end=None):
    """Amplitude in volts of the ripple at the reference frequency, and the spur it gives in dBc."""
    amplitude = tone_amplitude(time, ctrl, frequency, cycles, end=end)
    return amplitude, spur_dbc(amplitude, kvco, frequency)


def phase_spur(phase, rate, skip_period=None):
    """Largest sideband of a narrow-band phase modulation in dBc, and its offset in Hz.

    `phase` is in radians, one sample a reference cycle at `rate`. The record must hold whole periods of
    every line that matters, because the window is rectangular: a line then falls on its own bin with no
    leakage, and whatever is not periodic in the record spreads over every bin. The mean is removed and
    the DC bin left out. Each sideband of a tone of peak phase a lies a/2 below the carrier. Lines at
    multiples of rate / skip_period are left out as well when it is given.
    """
    if phase is None:
        raise SpurError("no phase record was given")
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 16:
        raise SpurError("the phase record must be one-dimensional and hold at least 16 samples")
    if not np.all(np.isfinite(phase)):
        raise SpurError("the phase record holds a value that is not finite")
    if not rate > 0:
        raise SpurError("the sample rate must be positive")
    if skip_period is not None and (phase.size % skip_period or skip_period < 2):
        raise SpurError(f"the record of {phase.size} samples holds no whole number of periods of {skip_period}")
    spectrum = np.fft.rfft(phase - phase.mean())
    amplitude = 2 * np.abs(spectrum) / phase.size
    if phase.size % 2 == 0:
        amplitude[-1] /= 2
    amplitude[0] = 0.0
    if skip_period is not None:
        amplitude[::phase.size // skip_period] = 0.0
    index = int(np.argmax(amplitude))
    if amplitude[index] == 0:
        raise SpurError("the phase record is exactly constant, which no simulated loop gives")
    return float(20 * np.log10(amplitude[index] / 2)), index * rate / phase.size
