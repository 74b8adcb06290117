"""Known answers for the measurements"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hunpeak.measure import (MeasurementError, eye_height, gain_at, harmonic_dbc, load_lq, lowest_headroom, prbs7,
                             response, rising_edges, rounding, spread, thd)
from hunpeak.raw import RawFileError, axis, read_raw, trace

CASES = Path(__file__).parent / "cases"


def series_rlc(freq, resistance=50.0, inductance=2e-9, capacitance=10e-12):
    omega = 2 * np.pi * freq
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def two_pole(freq, pole, quality):
    s = 2j * np.pi * freq
    omega = 2 * np.pi * pole
    return omega**2 / (s**2 + s * omega / quality + omega**2)


# Load L and Q

def test_series_rl_gives_its_inductance_and_q():
    freq = np.logspace(8, 10, 201)
    zin = 10 + 1j * 2 * np.pi * freq * 1e-9
    inductance, quality = load_lq(freq, zin, 1e9)
    assert inductance == pytest.approx(1e-9, rel=1e-3)
    assert quality == pytest.approx(2 * np.pi * 1e9 * 1e-9 / 10, rel=1e-3)


def test_rlc_from_ngspice_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rlc.cir"
    shutil.copy(CASES / "rlc.cir", deck)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_NO_DATASEG_CHECK": "1"})
    traces = read_raw(tmp_path / "rlc.raw")
    freq, zin = axis(traces), trace(traces, "v(z)")
    # The capacitor's reactance is subtracted, so the reading is the net inductance at 5 GHz
    expected = 2e-9 - 1 / ((2 * np.pi * 5e9) ** 2 * 10e-12)
    inductance, quality = load_lq(freq, zin, 5e9)
    assert inductance == pytest.approx(expected, rel=0.01)
    assert quality == pytest.approx(2 * np.pi * 5e9 * expected / 50, rel=0.01)


def test_swapped_sign_fails():
    freq = np.logspace(8, 10, 101)
    with pytest.raises(MeasurementError, match="sign swapped"):
        load_lq(freq, -series_rlc(freq), 5e9)


def test_capacitive_reading_fails():
    freq = np.logspace(8, 10, 101)
    with pytest.raises(MeasurementError, match="capacitive"):
        load_lq(freq, series_rlc(freq), 2e8)


# Raw files

def test_empty_raw_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nPlotname: AC Analysis\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\x00\x13garbage" + bytes(range(256)))
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read_raw(tmp_path / "absent.raw")


# Bandwidth and peaking

def test_butterworth_two_pole():
    freq = np.logspace(7, 11, 2001)
    gain_db, bandwidth, peaking = response(freq, 4 * two_pole(freq, 1e9, 1 / np.sqrt(2)))
    assert gain_db == pytest.approx(20 * np.log10(4), abs=0.01)
    assert bandwidth == pytest.approx(1e9, rel=0.01)
    assert peaking == pytest.approx(0, abs=0.01)


def test_peaked_two_pole():
    freq = np.logspace(7, 12, 4001)
    gain_db, bandwidth, peaking = response(freq, two_pole(freq, 10e9, 1.0))
    # Peak of Q/sqrt(1 - 1/4Q^2), -3 dB at f0 sqrt(1 - 1/2Q^2 + sqrt((1 - 1/2Q^2)^2 + 1))
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.02)
    assert bandwidth == pytest.approx(10e9 * np.sqrt(0.5 + np.sqrt(1.25)), rel=0.01)


def test_inverted_response_fails():
    freq = np.logspace(7, 11, 401)
    with pytest.raises(MeasurementError, match="inverted"):
        response(freq, -two_pole(freq, 1e9, 0.7))


def bumped(freq, first_db, second_db):
    """A flat response to 20 GHz with bumps at 500 MHz and 2 GHz."""
    shape = two_pole(freq, 20e9, 0.5)
    for centre, height in ((8.7, first_db), (9.3, second_db)):
        shape = shape * 10 ** (height / 20 * np.exp(-((np.log10(freq) - centre) / 0.04) ** 2))
    return shape


def test_peaking_picks_the_highest_point_in_either_order():
    freq = np.logspace(7, 11, 2001)
    _, _, first = response(freq, bumped(freq, 2.0, 1.0))
    _, _, second = response(freq, bumped(freq, 1.0, 2.0))
    roll_off = 20 * np.log10(np.abs(two_pole(np.array([10**8.7, 10**9.3]), 20e9, 0.5)))
    assert first == pytest.approx(2.0 + roll_off[0], abs=0.02)
    assert second == pytest.approx(2.0 + roll_off[1], abs=0.02)


def test_short_sweep_fails():
    freq = np.logspace(7, 9, 101)
    with pytest.raises(MeasurementError, match="extend the sweep"):
        response(freq, two_pole(freq, 5e9, 0.7))


def test_gain_at_one_frequency():
    freq = np.logspace(7, 9, 21)
    gain = 5 * two_pole(freq, 1e9, 0.5)
    expected = 20 * np.log10(5 * abs(two_pole(np.array([1e8]), 1e9, 0.5)[0]))
    assert gain_at(freq, gain) == pytest.approx(expected, abs=0.01)
    assert gain_at(freq, 2 * gain) - gain_at(freq, gain) == pytest.approx(6.02, abs=0.01)


def test_gain_at_fails_when_inverted_or_outside():
    freq = np.logspace(7, 9, 21)
    with pytest.raises(MeasurementError, match="inverted"):
        gain_at(freq, -two_pole(freq, 1e9, 0.5))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_at(freq, two_pole(freq, 1e9, 0.5), where=5e9)


def test_gain_at_fails_on_a_garbled_sweep():
    with pytest.raises(MeasurementError, match="at least three points"):
        gain_at(np.array([1e8, 2e8]), np.array([1.0, 1.0]))


# Tail headroom

def test_lowest_headroom_in_either_order():
    first = {"xstage1.xtaila": 0.178, "xstage2.xtailb": 0.208, "xreplica.xtaila": 0.118}
    second = dict(reversed(list(first.items())))
    assert lowest_headroom(first) == ("xreplica.xtaila", 0.118)
    assert lowest_headroom(second) == ("xreplica.xtaila", 0.118)


def test_headroom_fails_on_a_swapped_probe_or_none():
    with pytest.raises(MeasurementError, match="swapped"):
        lowest_headroom({"xstage1.xtaila": 0.2, "xstage1.xtailb": -0.2})
    with pytest.raises(MeasurementError, match="no drain-source"):
        lowest_headroom({})
    with pytest.raises(MeasurementError, match="nan"):
        lowest_headroom({"xstage1.xtaila": float("nan")})


# Mismatch spread

def test_spread_of_known_samples():
    mean, sigma, low, high = spread([13.0, 14.0, 15.0])
    assert (mean, sigma) == pytest.approx((14.0, 1.0))
    assert (low, high) == pytest.approx((11.0, 17.0))


def test_spread_fails_on_one_or_garbled_samples():
    with pytest.raises(MeasurementError, match="at least two"):
        spread([14.0])
    with pytest.raises(MeasurementError, match="finite"):
        spread([14.0, float("inf")])


# Strobe edges

def test_rising_edges_of_a_ramped_clock():
    time = np.linspace(0, 200e-9, 2001)
    # 50 ns period, rising from 10 ns with 1 ns ramps
    phase = np.mod(time - 10e-9, 50e-9)
    clock = np.clip(phase / 1e-9, 0, 1) * (phase < 25e-9) * 1.8
    edges = rising_edges(time, clock, 0.9)
    assert edges == pytest.approx([10.5e-9, 60.5e-9, 110.5e-9, 160.5e-9], abs=1e-12)


def test_falling_only_or_flat_signal_has_no_rising_edge():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="never rises"):
        rising_edges(time, 1.8 - time / 10e-9 * 1.8, 0.9)
    with pytest.raises(MeasurementError, match="never rises"):
        rising_edges(time, np.zeros_like(time), 0.9)


# Rounding of the found code

def square_law_gains(count=32):
    return 2.0 + 0.02 * np.arange(count) + 0.0004 * np.arange(count) ** 2


def test_rounding_of_a_centred_half_step():
    gains = square_law_gains()
    found = 17
    half = (gains[found] + gains[found + 1]) / 2
    # A target just above the half step and one just below it
    for target in (half + 0.001, half - 0.001):
        assert rounding(gains, found, half, target) == (True, True)


def test_rounding_sees_the_wrong_code():
    gains = square_law_gains()
    half = (gains[17] + gains[18]) / 2
    assert rounding(gains, 16, (gains[16] + gains[17]) / 2, half) == (False, False)
    assert rounding(gains, 18, (gains[18] + gains[19]) / 2, half) == (False, False)


def test_rounding_sees_a_half_cell_that_adds_too_much():
    gains = square_law_gains()
    target = (gains[17] + gains[18]) / 2
    assert rounding(gains, 17, gains[18] + 0.01, target) == (True, False)


def test_rounding_fails_on_a_falling_sweep():
    gains = square_law_gains()
    swapped = gains.copy()
    swapped[[9, 10]] = gains[[10, 9]]
    with pytest.raises(MeasurementError, match="does not rise from code 9 to 10"):
        rounding(swapped, 17, gains[17], gains[17])
    with pytest.raises(MeasurementError, match="outside the sweep"):
        rounding(gains, 32, gains[-1], gains[-1])


# THD

def test_thd_of_known_harmonics():
    f0 = 150e6
    time = np.sort(np.random.default_rng(1).uniform(0, 20 / f0, 6000))
    signal = (np.sin(2 * np.pi * f0 * time) + 0.01 * np.sin(4 * np.pi * f0 * time + 0.3)
              + 0.02 * np.sin(6 * np.pi * f0 * time + 1.1))
    assert thd(time, signal, f0, periods=16) == pytest.approx(10 * np.log10(0.01**2 + 0.02**2), abs=0.3)


def test_second_and_third_harmonic_apart():
    f0 = 150e6
    time = np.sort(np.random.default_rng(1).uniform(0, 20 / f0, 6000))
    signal = (np.sin(2 * np.pi * f0 * time) + 0.01 * np.sin(4 * np.pi * f0 * time + 0.3)
              + 0.02 * np.sin(6 * np.pi * f0 * time + 1.1))
    second, third = harmonic_dbc(time, signal, f0, periods=16)
    assert second == pytest.approx(-40.0, abs=0.3)
    assert third == pytest.approx(20 * np.log10(0.02), abs=0.3)
    with pytest.raises(MeasurementError, match="Nyquist"):
        harmonic_dbc(np.linspace(0, 12 / f0, 50), np.sin(2 * np.pi * f0 * np.linspace(0, 12 / f0, 50)), f0,
                     orders=(2, 3), periods=10, points_per_period=4)


def test_thd_tells_a_factor_of_two():
    f0 = 150e6
    time = np.linspace(0, 12 / f0, 8000)
    small = thd(time, np.sin(2 * np.pi * f0 * time) + 0.01 * np.sin(6 * np.pi * f0 * time), f0, periods=10)
    large = thd(time, np.sin(2 * np.pi * f0 * time) + 0.02 * np.sin(6 * np.pi * f0 * time), f0, periods=10)
    assert large - small == pytest.approx(6.02, abs=0.3)


def test_thd_needs_whole_periods():
    f0 = 150e6
    time = np.linspace(0, 2.5 / f0, 500)
    with pytest.raises(MeasurementError, match="whole periods"):
        thd(time, np.sin(2 * np.pi * f0 * time), f0)


# Eye

def test_prbs7_has_period_127():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def eye_waveform(bits, ui, delay, levels):
    time = np.arange(0, (bits.size + 3) * ui, ui / 40)
    index = np.clip(np.floor((time - delay) / ui).astype(int), 0, bits.size - 1)
    return time, np.where(bits[index] == 1, levels[1], levels[0])


def test_eye_of_a_clean_pattern():
    bits = prbs7(127)
    time, signal = eye_waveform(bits, 800e-12, 150e-12, (-0.1, 0.1))
    height, delay = eye_height(time, signal, bits, 800e-12, 0.0)
    assert height == pytest.approx(0.2, abs=1e-6)
    assert 150e-12 < delay < 950e-12


def test_eye_closed_by_a_wrong_bit_in_either_order():
    bits = prbs7(127)
    ones = np.nonzero(bits[10:] == 1)[0] + 10
    for victim in (ones[0], ones[-1]):
        time, signal = eye_waveform(bits, 800e-12, 100e-12, (-0.1, 0.1))
        start = victim * 800e-12 + 100e-12
        signal = np.where((time >= start) & (time < start + 800e-12), 0.03, signal)
        height, _ = eye_height(time, signal, bits, 800e-12, 0.0)
        assert height == pytest.approx(0.13, abs=1e-6)


def test_eye_negative_when_inverted():
    bits = prbs7(127)
    time, signal = eye_waveform(bits, 800e-12, 100e-12, (0.1, -0.1))
    height, _ = eye_height(time, signal, bits, 800e-12, 0.0)
    assert height < 0


# Command-line measurements

def test_load_command_fails_on_an_empty_raw(tmp_path):
    from hunpeak import load
    empty = tmp_path / "load.raw"
    empty.write_bytes(b"")
    assert load.main([str(empty)]) == 1


def test_eye_command_fails_on_a_missing_raw(tmp_path):
    from hunpeak import link
    assert link.main(["eye", str(tmp_path / "link.raw")]) == 1
