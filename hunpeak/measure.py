"""Load, frequency-response, distortion and eye measurements"""

import numpy as np
from scipy.signal import windows


class MeasurementError(ValueError):
    """A waveform that does not allow the measurement asked for."""


def _at(freq, values, where):
    """Interpolate a complex response at one frequency, linear in log f."""
    freq = np.asarray(freq, dtype=float)
    if where < freq[0] or where > freq[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    logf = np.log10(freq)
    return np.interp(np.log10(where), logf, np.real(values)) + 1j * np.interp(np.log10(where), logf, np.imag(values))


def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.size < 3 or values.shape != freq.shape:
        raise MeasurementError("the sweep needs at least three points, one value for each frequency")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    return freq, values


def load_lq(freq, zin, at):
    """Inductance (H) and quality factor of an impedance at one frequency."""
    freq, zin = _check_sweep(freq, zin)
    if np.real(zin[0]) <= 0:
        raise MeasurementError(f"the resistance at {freq[0]:g} Hz is {np.real(zin[0]):.4g} ohm, not positive: "
                               "the test current or the probe has its sign swapped")
    z = _at(freq, zin, at)
    if z.imag <= 0:
        raise MeasurementError(f"the impedance at {at:g} Hz is capacitive ({z.imag:.4g} ohm reactance), so it has no inductance")
    return z.imag / (2 * np.pi * at), z.imag / z.real


def response(freq, gain, reference=100e6):
    """Gain at the reference frequency (dB), -3 dB bandwidth (Hz) and peaking (dB) of a complex response."""
    freq, gain = _check_sweep(freq, gain)
    if np.real(gain[0]) <= 0:
        raise MeasurementError(f"the gain at {freq[0]:g} Hz has a negative real part ({np.real(gain[0]):.4g}): "
                               "the output is inverted, so a pair is swapped")
    decibels = 20 * np.log10(np.abs(gain))
    reference_db = 20 * np.log10(abs(_at(freq, gain, reference)))
    above = freq > reference
    below = np.nonzero(above & (decibels < reference_db - 3))[0]
    if below.size == 0:
        raise MeasurementError(f"the gain stays within 3 dB of its {reference:g} Hz value up to {freq[-1]:g} Hz; extend the sweep")
    last = below[0]
    first = last - 1
    # Interpolate the crossing in log frequency
    fraction = (reference_db - 3 - decibels[first]) / (decibels[last] - decibels[first])
    bandwidth = 10 ** (np.log10(freq[first]) + fraction * (np.log10(freq[last]) - np.log10(freq[first])))
    peaking = float(np.max(decibels[freq >= reference]) - reference_db)
    return reference_db, bandwidth, max(peaking, 0.0)


def gain_at(freq, gain, where=100e6):
    """Gain (dB) of a complex response at one frequency."""
    freq, gain = _check_sweep(freq, gain)
    if np.real(gain[0]) <= 0:
        raise MeasurementError(f"the gain at {freq[0]:g} Hz has a negative real part ({np.real(gain[0]):.4g}): "
                               "the output is inverted, so a pair is swapped")
    return 20 * np.log10(abs(_at(freq, gain, where)))


def lowest_headroom(vds):
    """Name and value of the smallest drain-source voltage in {name: volts}."""
    if not vds:
        raise MeasurementError("no drain-source voltage was given")
    for name, value in vds.items():
        if not np.isfinite(value):
            raise MeasurementError(f"the drain-source voltage of {name} is {value}")
        if value <= 0:
            raise MeasurementError(f"the drain of {name} sits {-value * 1e3:.1f} mV below its source: "
                                   "the probe has drain and source swapped, or the sink carries no current")
    name = min(vds, key=vds.get)
    return name, vds[name]


def spread(values):
    """Mean, sample sigma and the mean -3 and +3 sigma of a set of samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"a spread needs at least two samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not a finite number")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def rounding(gains, found, found_half, target):
    """Check a found code against every code's gain with half off.

    gains[c] is the gain at code c with half off and found_half the gain at the found code with half on.
    Returns whether the target lies between the found code and the next, and whether found_half is
    nearer the target than every code with half off.
    """
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise MeasurementError("the sweep needs a finite gain for at least two codes")
    if not np.isfinite(found_half) or not np.isfinite(target):
        raise MeasurementError("the gain with half on and the target must be finite")
    if np.any(np.diff(gains) <= 0):
        step = int(np.nonzero(np.diff(gains) <= 0)[0][0])
        raise MeasurementError(f"the gain does not rise from code {step} to {step + 1}, so no code rounds")
    if not 0 <= found < gains.size:
        raise MeasurementError(f"code {found} lies outside the sweep of codes 0 to {gains.size - 1}")
    upper = gains[found + 1] if found + 1 < gains.size else np.inf
    bracketed = bool(gains[found] <= target < upper)
    nearest = bool(abs(found_half - target) < np.min(np.abs(gains - target)))
    return bracketed, nearest


def _check_transient(time, signal, least):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < least or signal.shape != time.shape:
        raise MeasurementError(f"the transient needs at least {least} points, one value for each time")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    return time, signal


def rising_edges(time, signal, level):
    """Times at which a signal rises through a level, interpolated between samples."""
    time, signal = _check_transient(time, signal, 2)
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasurementError(f"the signal never rises through {level:g}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def thd(time, signal, fundamental, periods=None, harmonics=9, points_per_period=256):
    """Total harmonic distortion (dBc) from a windowed FFT over the last whole periods."""
    power = harmonic_powers(time, signal, fundamental, periods, harmonics, points_per_period)
    return 10 * np.log10(max(sum(power[1:]), 1e-300) / power[0])


def harmonic_dbc(time, signal, fundamental, orders=(2, 3), periods=None, points_per_period=256):
    """Level (dBc) of each harmonic order asked for, from the same spectrum as thd."""
    power = harmonic_powers(time, signal, fundamental, periods, max(orders), points_per_period)
    if len(power) < max(orders):
        raise MeasurementError(f"harmonic {max(orders)} lies above the Nyquist frequency")
    return [10 * np.log10(max(power[order - 1], 1e-300) / power[0]) for order in orders]


def harmonic_powers(time, signal, fundamental, periods=None, harmonics=9, points_per_period=256):
    """Power around the fundamental and each harmonic below the Nyquist frequency, windowed over the last whole periods."""
    time, signal = _check_transient(time, signal, 4)
    whole = int(np.floor((time[-1] - time[0]) * fundamental + 1e-9))
    periods = whole if periods is None else periods
    if periods < 4 or periods > whole:
        raise MeasurementError(f"the transient holds {whole} whole periods; at least four are needed ({periods} asked)")

    # Resample the last whole periods onto a uniform grid
    count = periods * points_per_period
    start = time[-1] - periods / fundamental
    grid = start + np.arange(count) / (points_per_period * fundamental)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()

    # Sum the power around each harmonic bin
    spectrum = np.abs(np.fft.rfft(samples * windows.blackmanharris(count, sym=False))) ** 2
    spread = 4
    power = []
    for order in range(1, harmonics + 1):
        centre = order * periods
        if centre + spread >= spectrum.size:
            break
        power.append(spectrum[centre - spread:centre + spread + 1].sum())
    if len(power) < 2:
        raise MeasurementError("no harmonic lies below the Nyquist frequency")
    if power[0] <= 0:
        raise MeasurementError("the fundamental is absent")
    return power


def prbs7(count, state=0x7F):
    """Bits of the PRBS7 sequence x^7 + x^6 + 1."""
    if not 0 < state < 128:
        raise MeasurementError("a PRBS7 state is 1 to 127")
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = (state << 1 | feedback) & 0x7F
    return np.array(bits, dtype=int)


def eye_height(time, signal, bits, unit_interval, first_edge, skip=8, latency_ui=2.0, steps_per_ui=64):
    """Inner eye height and the best delay after each bit's start, over the known bits.

    A negative height is a closed eye. skip bits at the start are left out while the chain settles.
    """
    time, signal = _check_transient(time, signal, 2)
    bits = np.asarray(bits, dtype=int)
    used = np.arange(skip, bits.size)
    if not (np.any(bits[used] == 1) and np.any(bits[used] == 0)):
        raise MeasurementError("the pattern needs both ones and zeros after the settling bits")
    best_height, best_delay = -np.inf, None
    for delay in np.arange(int(latency_ui * steps_per_ui) + 1) * unit_interval / steps_per_ui:
        moments = first_edge + used * unit_interval + delay
        if moments[-1] > time[-1]:
            continue
        values = np.interp(moments, time, signal)
        height = values[bits[used] == 1].min() - values[bits[used] == 0].max()
        if height > best_height:
            best_height, best_delay = height, delay
    if best_delay is None:
        raise MeasurementError("the transient ends before the last bit is sampled")
    return float(best_height), float(best_delay)
