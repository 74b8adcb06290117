#!/usr/bin/env python3
"""Behavioural model against the transistors"""

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hunpeak.fit import compression_point, fit_response, fit_transfer, fundamental  # noqa: E402
from hunpeak.measure import MeasurementError, gain_at, response  # noqa: E402
from hunpeak.raw import RawFileError, axis, read_raw, trace  # noqa: E402
from trimmed import (COSIM, REST, BenchError, applied, calibrate, check_applied, circuit, code_sources,  # noqa: E402
                     environment, need, same_draw, simulate)

OSDI = ROOT / "build/model/hunpeak_amp.osdi"
LOAD = "100f"
SOURCE_OHMS = 50
DC_SPAN = 0.4
DC_STEP = 0.004
FREQUENCY = 150e6
PERIODS = 12
SETTLE_PERIODS = 4
# Output levels of the compression sweep, as fractions of vsat, peak differential
LEVELS = np.geomspace(0.02, 2.5, 28)
PARAMETERS = [("gain_db", "dB"), ("f_p1_ghz", "GHz"), ("f_p2_ghz", "GHz"), ("f_z_ghz", "GHz"), ("vsat_mv", "mV")]


def transistors(settings, code):
    """AC response and DC transfer of the chain at a frozen code."""
    sources = {
        "mode": "vman man 0 {vdd}",
        "code": code_sources(code),
        "input": "vdiff diff 0 dc 0 ac 1\nein_p inp_drive cm diff 0 0.5\nein_n inn_drive cm diff 0 -0.5\nvcm cm 0 {vref}",
    }
    checks = "\n".join(applied("found", float(settings["vdd"])))
    body = circuit(settings, REST, sources) + f"""
.control
{checks}
let nbias_mv = v(xdut.xcore.nbias) * 1000
let pbias_mv = v(xdut.xcore.pbias) * 1000
print nbias_mv pbias_mv
ac dec 40 10meg 30g
let chain = v(outp) - v(outn)
write chain_ac.raw chain
dc vdiff {-DC_SPAN} {DC_SPAN} {DC_STEP}
let vod = v(outp) - v(outn)
write chain_dc.raw vod
.endc"""
    values = simulate(settings, "chain", body)
    check_applied(values, "found", code)
    folder = Path(settings["dir"])
    ac = read_raw(folder / "chain_ac.raw")
    dc = read_raw(folder / "chain_dc.raw")
    dc_input = next((np.real(dc[name]) for name in ("v(v-sweep)", "v-sweep") if name in dc), None)
    if dc_input is None:
        raise BenchError(f"the DC raw file has no sweep axis; it has {', '.join(sorted(dc))}")
    return values, axis(ac), trace(ac, "chain"), dc_input, np.real(trace(dc, "vod"))


def card(parameters):
    return (f".model hunpeak_model hunpeak_amp gain={parameters['gain']:.6g} f_p1={parameters['f_p1']:.6g} "
            f"f_p2={parameters['f_p2']:.6g} f_z={parameters['f_z']:.6g} vsat={parameters['vsat']:.6g}")


def instance(name, drive_p, drive_n):
    """One model instance behind the source resistance, with its output load."""
    return "\n".join([
        f"{drive_p}\n{drive_n}",
        f"rinp_{name} inp_{name}_drive inp_{name} {SOURCE_OHMS}",
        f"rinn_{name} inn_{name}_drive inn_{name} {SOURCE_OHMS}",
        f"n{name} inp_{name} inn_{name} outp_{name} outn_{name} cm hunpeak_model",
        f"coutp_{name} outp_{name} 0 {LOAD}",
        f"coutn_{name} outn_{name} 0 {LOAD}",
    ])


def sine_instance(name, amplitude, frequency):
    """A model instance driven by a differential sine of the given peak amplitude."""
    return instance(name,
                    f"vinp_{name} inp_{name}_drive 0 sin({{vref}} {amplitude / 2:.6g} {frequency:.6g})",
                    f"vinn_{name} inn_{name}_drive 0 sin({{vref}} {-amplitude / 2:.6g} {frequency:.6g})")


def model_deck(parameters, amplitudes, frequency=FREQUENCY, periods=PERIODS, ac=True):
    """Model deck: one AC instance and one transient instance for each input amplitude."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    period = 1 / frequency
    lines = [card(parameters), ".param vref=0.9", "vcm cm 0 {vref}"]
    if ac:
        lines.append(instance("ac", "vinp_ac inp_ac_drive cm dc 0 ac 0.5", "vinn_ac inn_ac_drive cm dc 0 ac -0.5"))
    lines += [sine_instance(f"s{index}", amplitude, frequency) for index, amplitude in enumerate(amplitudes)]
    outputs = " ".join(f"vod_s{index}" for index in range(len(amplitudes)))
    control = [f"pre_osdi {OSDI}", "set num_threads=1"]
    if ac:
        control += ["ac dec 40 10meg 30g", "let chain = v(outp_ac) - v(outn_ac)", "write model_ac.raw chain"]
    if len(amplitudes):
        control += [f"tran {period / 256:.4g} {(periods + SETTLE_PERIODS) * period:.6g} 0 {period / 256:.4g}"]
        control += [f"let vod_s{index} = v(outp_s{index}) - v(outn_s{index})" for index in range(len(amplitudes))]
        control += [f"write model_tran.raw {outputs}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"


def model_outputs(settings, parameters, amplitudes, name="model", frequency=FREQUENCY, periods=PERIODS, ac=True):
    """Simulate the model; return its AC response (or None) and each instance's output waveform."""
    simulate(settings, name, model_deck(parameters, amplitudes, frequency, periods, ac))
    folder = Path(settings["dir"])
    response_ac = None
    if ac:
        traces = read_raw(folder / "model_ac.raw")
        response_ac = (axis(traces), trace(traces, "chain"))
    if not len(amplitudes):
        return response_ac, None, []
    traces = read_raw(folder / "model_tran.raw")
    time = axis(traces)
    waves = [np.real(trace(traces, f"vod_s{index}")) for index in range(len(amplitudes))]
    return response_ac, time, waves


def fit(freq, chain, dc_input, dc_output):
    """Model parameters from the chain's AC response and DC transfer."""
    poles = fit_response(freq, chain)
    limit = fit_transfer(dc_input, dc_output)
    print(f"pole-zero fit within {poles['rms_db']:.3f} dB rms, tanh fit within {limit['rms'] * 1e3:.2f} mV rms")
    return {"gain": poles["gain"], "f_p1": poles["f_p1"], "f_p2": poles["f_p2"], "f_z": poles["f_z"],
            "vsat": limit["vsat"], "dc_gain": limit["gain"]}


def compression(settings, parameters):
    """Output 1 dB compression point (V, differential peak-to-peak) of the model at 150 MHz."""
    amplitudes = LEVELS * parameters["vsat"] / parameters["gain"]
    _, time, waves = model_outputs(settings, parameters, amplitudes, name="model_compression")
    outputs = np.array([fundamental(time, wave, FREQUENCY, PERIODS) for wave in waves])
    return compression_point(2 * outputs, outputs / amplitudes)


def write_parameters(settings, parameters):
    values = [20 * np.log10(parameters["gain"]), parameters["f_p1"] / 1e9, parameters["f_p2"] / 1e9,
              parameters["f_z"] / 1e9, parameters["vsat"] * 1e3]
    table = Path(settings["dir"]) / "model_parameters.csv"
    with table.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["name", "value", "unit"])
        for (name, unit), value in zip(PARAMETERS, values):
            writer.writerow([name, f"{value:.6g}", unit])
            print(f"fit_{name} = {value:.4f}")
    print(f"wrote {table}")


def main():
    try:
        settings = environment()
        for path in (COSIM, REST, OSDI):
            if not path.is_file():
                raise BenchError(f"{path} is missing; run make cosim model")

        # Calibrate, then measure the transistors at the found code
        code, fingerprint = calibrate(settings)
        print(f"found_code = {code}")
        values, freq, chain, dc_input, dc_output = transistors(settings, code)
        same_draw("draw_difference_mv", fingerprint, need(values, "nbias_mv", "pbias_mv"),
                  "the chain runs' bias against the calibration run's")
        transistor_db = gain_at(freq, chain)
        print(f"transistor_gain_db = {transistor_db:.3f}")

        # Fit the model
        parameters = fit(freq, chain, dc_input, dc_output)
        write_parameters(settings, parameters)
        print(f"tanh_gain_db = {20 * np.log10(parameters['dc_gain']):.3f}")

        # Simulate the model at the fitted parameters
        (model_freq, model_chain), _, _ = model_outputs(settings, parameters, [], name="model_ac")
        model_db, model_bandwidth, model_peaking = response(model_freq, model_chain)
        print(f"gain_db = {model_db:.3f}")
        print(f"bw_ghz = {model_bandwidth / 1e9:.4f}")
        print(f"peaking_db = {model_peaking:.3f}")
        print(f"gain_difference_db = {model_db - transistor_db:.4f}")
        print(f"gain_error_db = {abs(model_db - transistor_db):.4f}")
        print(f"p1db_mvppd = {compression(settings, parameters) * 1e3:.1f}")
    except (BenchError, RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
