"""Parameter fits of the behavioural model"""

import numpy as np
from scipy.optimize import least_squares

from hunpeak.measure import MeasurementError, response

# A fit whose residual exceeds these is refused rather than handed on
RESPONSE_RMS_DB = 0.25
# The chain's gain expands before it clips, which a tanh misses by about 7 % of vsat
TRANSFER_RMS = 0.10
FREQUENCY_RANGE = (1e7, 1e12)


class FitError(MeasurementError):
    """A fit that did not converge or does not describe its data."""


def peaked(freq, gain, f_p1, f_p2, f_z):
    """Response of a two-pole stage with one peaking zero."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return gain * (1 + s / (2 * np.pi * f_z)) / ((1 + s / (2 * np.pi * f_p1)) * (1 + s / (2 * np.pi * f_p2)))


def compressed(vin, gain, vsat, offset_in=0.0, offset_out=0.0):
    """DC transfer of a tanh output limit."""
    return vsat * np.tanh(gain * (np.asarray(vin, dtype=float) - offset_in) / vsat) + offset_out


def _finite(*arrays):
    for values in arrays:
        if not np.all(np.isfinite(values)):
            raise FitError("the data hold values that are not finite")


def fit_response(freq, gain, span=1.0, reference=100e6):
    """Fit gain, two poles and a zero (Hz) to the magnitude of a response up to span times its bandwidth."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    _finite(freq, gain)
    reference_db, bandwidth, _ = response(freq, gain, reference)
    used = freq <= span * bandwidth
    if np.count_nonzero(used) < 8:
        raise FitError(f"only {np.count_nonzero(used)} points lie below {span:g} times the bandwidth")
    freq, measured = freq[used], np.log(np.abs(gain[used]))

    # Fit the magnitude alone, because the chain's higher poles add phase that two poles cannot follow
    def residual(logs):
        return np.log(np.abs(peaked(freq, *np.exp(logs)))) - measured

    midband = np.log(10 ** (reference_db / 20))
    lower = np.array([midband - 1, np.log(FREQUENCY_RANGE[0]), np.log(FREQUENCY_RANGE[0]), np.log(FREQUENCY_RANGE[0])])
    upper = np.array([midband + 1, np.log(FREQUENCY_RANGE[1]), np.log(FREQUENCY_RANGE[1]), np.log(FREQUENCY_RANGE[1])])

    # Start from a few pole-zero placements and keep the best
    best = None
    for first, second, zero in ((1.0, 2.0, 1.5), (0.7, 3.0, 1.0), (1.5, 1.5, 3.0), (0.5, 5.0, 0.6), (0.6, 0.6, 0.4)):
        start = np.array([midband, *np.log([first * bandwidth, second * bandwidth, zero * bandwidth])])
        result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12, max_nfev=5000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("the pole-zero fit did not converge from any start")
    if np.any(np.isclose(best.x, lower, rtol=0, atol=1e-3) | np.isclose(best.x, upper, rtol=0, atol=1e-3)):
        raise FitError("the pole-zero fit ended at a bound of its range, so the response has no such poles and zero")

    gain_fit, f_a, f_b, f_z = np.exp(best.x)
    rms_db = float(np.sqrt(np.mean((20 / np.log(10) * best.fun) ** 2)))
    if rms_db > RESPONSE_RMS_DB:
        raise FitError(f"the pole-zero fit misses the response by {rms_db:.2f} dB rms, more than {RESPONSE_RMS_DB} dB")
    f_p1, f_p2 = sorted((f_a, f_b))
    return {"gain": float(gain_fit), "f_p1": float(f_p1), "f_p2": float(f_p2), "f_z": float(f_z), "rms_db": rms_db}


def fit_transfer(vin, vout, flat=0.2):
    """Fit gain, vsat and the offsets of a tanh limit to a DC transfer that reaches saturation at both ends."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.size < 10 or vout.shape != vin.shape:
        raise FitError("the transfer needs at least ten points, one output for each input")
    _finite(vin, vout)
    if np.any(np.diff(vin) <= 0):
        raise FitError("the input sweep must rise")
    slope = np.gradient(vout, vin)
    centre = slope[np.argmax(np.abs(slope))]
    if centre <= 0:
        raise FitError(f"the transfer falls with the input (slope {centre:.3g}), so a pair is swapped")
    if max(slope[0], slope[-1]) > flat * centre:
        raise FitError(f"the transfer still has {max(slope[0], slope[-1]) / centre:.2f} of its gain at the sweep's end, "
                       "so it does not reach saturation")

    def residual(values):
        return compressed(vin, *values) - vout

    half_swing = 0.5 * (vout.max() - vout.min())
    start = [centre, half_swing, vin[np.argmax(slope)], 0.5 * (vout.max() + vout.min())]
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"the tanh fit did not converge ({result.message})")
    gain, vsat, offset_in, offset_out = result.x
    if gain <= 0 or vsat <= 0:
        raise FitError(f"the tanh fit ended at gain {gain:.3g} and vsat {vsat:.3g}, which are not positive")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > TRANSFER_RMS * vsat:
        raise FitError(f"the tanh fit misses the transfer by {rms * 1e3:.1f} mV rms, more than {TRANSFER_RMS:.0%} of vsat")
    return {"gain": float(gain), "vsat": float(vsat), "offset_in": float(offset_in),
            "offset_out": float(offset_out), "rms": rms}


def fundamental(time, signal, frequency, periods):
    """Peak amplitude of the fundamental over the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 4 or signal.shape != time.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the transient needs at least four rising time points, one value for each")
    _finite(time, signal)
    if (time[-1] - time[0]) * frequency < periods - 1e-9:
        raise MeasurementError(f"the transient holds fewer than {periods} periods")

    # Project onto one sine and cosine over whole periods on a uniform grid
    count = periods * 256
    grid = time[-1] - periods / frequency + np.arange(count) / (256 * frequency)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def compression_point(output_pp, gain, drop_db=1.0, small_db=0.05):
    """Output (same unit as output_pp) where the gain falls drop_db below its small-signal value.

    output_pp and gain are taken at rising input levels, and the first level must be small-signal.
    """
    output_pp = np.asarray(output_pp, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if output_pp.ndim != 1 or output_pp.size < 3 or gain.shape != output_pp.shape:
        raise MeasurementError("the compression sweep needs at least three levels, one gain for each")
    _finite(output_pp, gain)
    if np.any(gain <= 0):
        raise MeasurementError("a gain of the compression sweep is not positive")
    decibels = 20 * np.log10(gain)
    if abs(decibels[1] - decibels[0]) > small_db:
        raise MeasurementError(f"the gain moves by {abs(decibels[1] - decibels[0]):.3f} dB between the two lowest levels, "
                               "so the sweep does not start small-signal")
    drop = decibels[0] - decibels
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain falls by only {drop.max():.2f} dB over the sweep, not {drop_db:g} dB")
    last = beyond[0]
    fraction = (drop_db - drop[last - 1]) / (drop[last] - drop[last - 1])
    return float(np.exp(np.log(output_pp[last - 1]) + fraction * (np.log(output_pp[last]) - np.log(output_pp[last - 1]))))
