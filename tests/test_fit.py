"""Known answers for the model fits"""

import numpy as np
import pytest

from hunpeak.fit import FitError, compressed, compression_point, fit_response, fit_transfer, fundamental, peaked
from hunpeak.measure import MeasurementError

FREQ = np.logspace(7, np.log10(3e10), 180)


# Pole-zero fit

@pytest.mark.parametrize("poles", [(0.9e9, 2.4e9, 0.7e9), (1.2e9, 1.3e9, 3.0e9)])
def test_two_poles_and_zero_come_back(poles):
    f_p1, f_p2, f_z = poles
    print(f"fitting poles {f_p1:g}, {f_p2:g} Hz and zero {f_z:g} Hz")
    fitted = fit_response(FREQ, peaked(FREQ, 5.0, f_p1, f_p2, f_z))
    assert fitted["gain"] == pytest.approx(5.0, rel=1e-4)
    assert fitted["f_p1"] == pytest.approx(f_p1, rel=1e-3)
    assert fitted["f_p2"] == pytest.approx(f_p2, rel=1e-3)
    assert fitted["f_z"] == pytest.approx(f_z, rel=1e-3)
    assert fitted["rms_db"] < 1e-3


def test_poles_come_back_in_either_order():
    one = fit_response(FREQ, peaked(FREQ, 3.0, 2.4e9, 0.9e9, 0.7e9))
    other = fit_response(FREQ, peaked(FREQ, 3.0, 0.9e9, 2.4e9, 0.7e9))
    assert one["f_p1"] == pytest.approx(0.9e9, rel=1e-3)
    assert (one["f_p1"], one["f_p2"]) == pytest.approx((other["f_p1"], other["f_p2"]), rel=1e-6)


def test_response_that_no_pole_pair_fits_fails():
    print("a resonance of Q 3 at 1 GHz, which real poles cannot follow")
    s = 2j * np.pi * FREQ
    omega = 2 * np.pi * 1e9
    gain = 5.0 * omega**2 / (s**2 + s * omega / 3 + omega**2)
    with pytest.raises(FitError, match="misses|bound"):
        fit_response(FREQ, gain)


def test_garbled_response_fails():
    gain = peaked(FREQ, 5.0, 1e9, 2e9, 0.8e9)
    gain[40] = np.nan
    with pytest.raises(MeasurementError):
        fit_response(FREQ, gain)
    with pytest.raises(MeasurementError):
        fit_response(FREQ[:-1], peaked(FREQ, 5.0, 1e9, 2e9, 0.8e9))
    with pytest.raises(MeasurementError, match="inverted"):
        fit_response(FREQ, -peaked(FREQ, 5.0, 1e9, 2e9, 0.8e9))


# tanh fit

def test_tanh_comes_back():
    vin = np.linspace(-0.4, 0.4, 201)
    print("fitting 1.06 V tanh with gain 5.4 and 3 mV input offset")
    fitted = fit_transfer(vin, compressed(vin, 5.4, 1.06, 0.003, -0.002))
    assert fitted["gain"] == pytest.approx(5.4, rel=1e-4)
    assert fitted["vsat"] == pytest.approx(1.06, rel=1e-4)
    assert fitted["offset_in"] == pytest.approx(0.003, abs=1e-6)
    assert fitted["offset_out"] == pytest.approx(-0.002, abs=1e-6)


def test_transfer_that_never_saturates_fails():
    vin = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(FitError, match="saturation"):
        fit_transfer(vin, compressed(vin, 5.0, 1.0))


def test_inverted_transfer_fails():
    vin = np.linspace(-0.4, 0.4, 201)
    with pytest.raises(FitError, match="swapped"):
        fit_transfer(vin, -compressed(vin, 5.0, 1.0))


def test_garbled_transfer_fails():
    vin = np.linspace(-0.4, 0.4, 201)
    vout = compressed(vin, 5.0, 1.0)
    with pytest.raises(FitError, match="finite"):
        fit_transfer(vin, np.where(vin > 0.1, np.inf, vout))
    with pytest.raises(FitError, match="rise"):
        fit_transfer(vin[::-1], vout)
    with pytest.raises(FitError, match="ten points"):
        fit_transfer(vin[:5], vout[:5])
    print("a square wave in place of a transfer")
    with pytest.raises(FitError):
        fit_transfer(vin, np.sign(np.sin(60 * vin)))


# Fundamental and compression point

def test_fundamental_of_a_sine_with_harmonics():
    time = np.linspace(0, 16 / 150e6, 4001)
    signal = 0.3 * np.sin(2 * np.pi * 150e6 * time + 0.4) + 0.05 * np.sin(6 * np.pi * 150e6 * time) + 0.9
    assert fundamental(time, signal, 150e6, 12) == pytest.approx(0.3, rel=1e-4)


def test_short_transient_fails():
    time = np.linspace(0, 3 / 150e6, 400)
    with pytest.raises(MeasurementError, match="periods"):
        fundamental(time, np.sin(2 * np.pi * 150e6 * time), 150e6, 12)


def test_cubic_compression_point():
    # y = x - c x^3 has the fundamental a (1 - 3/4 c a^2), so its 1 dB point is known exactly
    c = 2.0
    loss = 10 ** (-1 / 20)
    expected = 2 * np.sqrt((1 - loss) / (0.75 * c)) * loss
    amplitudes = np.geomspace(0.01, 0.5, 30)
    time = np.linspace(0, 16 / 150e6, 4097)
    outputs = np.array([fundamental(time, a * np.sin(2 * np.pi * 150e6 * time) - c * (a * np.sin(2 * np.pi * 150e6 * time)) ** 3,
                                    150e6, 12) for a in amplitudes])
    print(f"expecting {expected:.4f} peak-to-peak")
    assert compression_point(2 * outputs, outputs / amplitudes) == pytest.approx(expected, rel=0.01)


def test_tanh_compression_point():
    # A tanh of limit vsat compresses by 1 dB at 0.636 vsat of output fundamental, found by quadrature
    vsat = 1.06
    amplitudes = np.geomspace(0.02, 2.5, 40) * vsat
    time = np.linspace(0, 16 / 150e6, 8193)
    outputs = np.array([fundamental(time, vsat * np.tanh(a * np.sin(2 * np.pi * 150e6 * time) / vsat), 150e6, 12)
                        for a in amplitudes])
    assert compression_point(2 * outputs, outputs / amplitudes) == pytest.approx(2 * 0.636 * vsat, rel=0.01)


def test_sweep_without_compression_fails():
    levels = np.geomspace(0.01, 0.1, 10)
    with pytest.raises(MeasurementError, match="only"):
        compression_point(levels * 5, np.full(10, 5.0))


def test_sweep_that_starts_compressed_fails():
    with pytest.raises(MeasurementError, match="small-signal"):
        compression_point(np.array([1.0, 1.2, 1.4]), np.array([5.0, 4.5, 4.0]))
