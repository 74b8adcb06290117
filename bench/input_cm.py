#!/usr/bin/env python3
"""Trimmed hunpeak at a moved input CM"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402
from trimmed import REST, BenchError, applied, check_applied, circuit, code_sources, need, simulate, tail_lines, tail_names, tail_volts  # noqa: E402

from hunpeak.measure import MeasurementError, lowest_headroom, response  # noqa: E402
from hunpeak.raw import RawFileError, axis, read_raw, trace  # noqa: E402

OFFSETS_MV = (-50, -30, 0, 50)


def offsets():
    """Input CM offsets from vref in mV, from HUNPEAK_INPUT_CM_MV (comma-separated) or the default."""
    given = os.environ.get("HUNPEAK_INPUT_CM_MV", "").strip()
    if not given:
        return OFFSETS_MV
    try:
        return tuple(int(value) for value in given.split(","))
    except ValueError:
        raise BenchError(f"HUNPEAK_INPUT_CM_MV is {given!r}; give whole millivolts separated by commas") from None


def tag(offset_mv):
    return f"cm_{'m' if offset_mv < 0 else 'p' if offset_mv > 0 else ''}{abs(offset_mv)}"


def moved(settings, code, offset_mv):
    """Operating point and AC of the chain at the frozen code with the input CM moved from vref."""
    name = tag(offset_mv)
    sources = {
        "mode": "vman man 0 {vdd}",
        "code": code_sources(code),
        "input": ("vdiff diff 0 dc 0 ac 1\nein_p inp_drive cm diff 0 0.5\nein_n inn_drive cm diff 0 -0.5\n"
                  f"vcm cm 0 {{vref{offset_mv / 1e3:+g}}}"),
    }
    tails = " ".join(tail_names("tail"))
    steps = "\n".join(applied(name, float(settings["vdd"])) + tail_lines("tail"))
    body = circuit(settings, REST, sources) + f"""
.control
{steps}
let nbias_mv = v(xdut.xcore.nbias) * 1000
let pbias_mv = v(xdut.xcore.pbias) * 1000
print nbias_mv pbias_mv {tails}
ac dec 40 10meg 30g
let chain = v(outp) - v(outn)
write {name}.raw chain
.endc"""
    values = simulate(settings, name, body)
    check_applied(values, name, code)

    traces = read_raw(Path(settings["dir"]) / f"{name}.raw")
    freq, chain = axis(traces), trace(traces, "chain")
    gain_db, bandwidth, peaking = response(freq, chain)
    return {
        "gain_db": gain_db,
        "bandwidth": bandwidth,
        "peaking": peaking,
        "at_thd": np.interp(np.log10(trimmed.THD_FREQUENCY), np.log10(freq), np.abs(chain)),
        "bias": need(values, "nbias_mv", "pbias_mv"),
        "tails": tail_volts(values, "tail"),
    }


def main():
    try:
        settings = trimmed.environment()
        for path in (trimmed.COSIM, REST):
            if not path.is_file():
                raise BenchError(f"{path} is missing; run make cosim")
        steps = offsets()

        # Calibrate with the input at vref, as trimmed does
        code, fingerprint = trimmed.calibrate(settings)
        print(f"found_code = {code}")

        # Move the input CM at the frozen code
        for offset_mv in steps:
            name = tag(offset_mv)
            print(f"input CM at vref {offset_mv:+d} mV")
            result = moved(settings, code, offset_mv)
            trimmed.same_draw(f"{name}_draw_difference_mv", fingerprint, result["bias"],
                              f"the {name} run's bias against the calibration run's")
            sink, lowest = lowest_headroom(result["tails"])
            distortion_dbc, (second, third), swing = trimmed.distortion(
                settings, code, result["at_thd"], name=f"distortion_{name}", cm_offset=offset_mv / 1e3)
            print(f"lowest tail sink: {sink}")
            print(f"{name}_offset_mv = {offset_mv}")
            print(f"{name}_gain_db = {result['gain_db']:.3f}")
            print(f"{name}_bw_ghz = {result['bandwidth'] / 1e9:.4f}")
            print(f"{name}_peaking_db = {result['peaking']:.3f}")
            print(f"{name}_tail_vds_mv = {lowest * 1e3:.1f}")
            print(f"{name}_thd_swing_mvppd = {swing * 1e3:.1f}")
            print(f"{name}_thd_dbc = {distortion_dbc:.2f}")
            print(f"{name}_h2_dbc = {second:.2f}")
            print(f"{name}_h3_dbc = {third:.2f}")
    except (BenchError, RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
