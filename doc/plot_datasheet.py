#!/usr/bin/env python3
"""Datasheet plots of hunpeak"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hunpeak import link  # noqa: E402
from hunpeak.measure import MeasurementError, load_lq, prbs7, response  # noqa: E402
from hunpeak.raw import RawFileError, axis, read_raw, trace  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f5fa8", "slow_cold": "#2a8a4a", "fast_hot": "#c0392b"}
PLOTS = ("gain", "eye", "load", "thd", "compression")
MODEL_PLOTS = ("thd", "compression")
FILES = {
    "gain": "gain_corners.png",
    "eye": "eye_tt.png",
    "load": "load_zin.png",
    "thd": "model_thd.png",
    "compression": "model_compression.png",
}
LOAD_AT = 500e6
# First bit of the link testbench, the default of python3 -m hunpeak.link eye
EYE_START = 3.25e-6
THD_HEADER = ["corner", "output_mvppd", "thd_dbc"]
COMPRESSION_HEADER = ["corner", "input_mvppd", "output_mvppd", "gain_db"]
SIZE_INCHES = (6.0, 4.0)
DPI = 100
LARGEST_KB = 80


class PlotInputError(ValueError):
    """A run output that is missing or cannot be read."""


def found_code(folder):
    """The code that a trimmed run found, from its command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotInputError(f"{path}: no such log")
    codes = set(re.findall(r"(?m)^found_code = (\d+)\s*$", path.read_text(errors="replace")))
    if len(codes) != 1:
        raise PlotInputError(f"{path}: {'no' if not codes else 'more than one'} found_code line")
    return int(codes.pop())


def read_gain(run, corner):
    """Frequency, chain response, found code, gain, bandwidth and peaking of a trimmed run."""
    folder = Path(run) / "spec" / "trimmed" / corner
    traces = read_raw(folder / "frozen_ac.raw")
    freq, chain = axis(traces), trace(traces, "chain")
    gain_db, bandwidth, peaking = response(freq, chain)
    return {"freq": freq, "chain": chain, "code": found_code(folder),
            "gain_db": gain_db, "bandwidth": bandwidth, "peaking": peaking}


def read_eye(run):
    """Time, differential output, inner eye height and sampling delay of the link run at tt."""
    path = Path(run) / "spec" / "link" / "tt" / "link.raw"
    traces = read_raw(path)
    time, vod = axis(traces), np.real(trace(traces, "vod"))
    height, delay = link.eye(path, EYE_START)
    return {"time": time, "vod": vod, "height": height, "delay": delay}


def read_load(run, corner):
    """Frequency, Zin, and L and Q at 500 MHz of a load run."""
    traces = read_raw(Path(run) / "spec" / "load" / corner / "load.raw")
    zin = trace(traces, "zin" if "zin" in traces else "v(zin)")
    freq = axis(traces)
    inductance, quality = load_lq(freq, zin, LOAD_AT)
    return {"freq": freq, "zin": zin, "inductance": inductance, "quality": quality}


def read_sweep(path, header):
    """{corner: array of the numeric columns} of a model sweep, sorted by its first numeric column."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such sweep; run the model's sweeps first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise PlotInputError(f"{path}: the file is empty")
    if [name.strip() for name in rows[0]] != header:
        raise PlotInputError(f"{path}: header {','.join(rows[0])!r}, expected {','.join(header)!r}")

    # Collect each corner's points
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise PlotInputError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        corner = row[0].strip()
        if not corner:
            raise PlotInputError(f"{path}: line {number} names no corner")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise PlotInputError(f"{path}: line {number} holds a field that is not a number: {','.join(row)}") from None
        if not all(np.isfinite(values)):
            raise PlotInputError(f"{path}: line {number} holds a value that is not finite")
        if values[0] <= 0:
            raise PlotInputError(f"{path}: line {number} has a level of {values[0]:g}, not positive")
        points.setdefault(corner, []).append(values)

    if not points:
        raise PlotInputError(f"{path}: the sweep holds no points")
    sweeps = {}
    for corner, values in points.items():
        table = np.array(sorted(values))
        if len(table) < 2:
            raise PlotInputError(f"{path}: corner {corner} has one point; a sweep needs at least two")
        if np.any(np.diff(table[:, 0]) == 0):
            raise PlotInputError(f"{path}: corner {corner} repeats a level")
        sweeps[corner] = table
    return sweeps


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=rows > 1)
    return fig, np.atleast_1d(axes)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size / 1024
    print(f"plot_datasheet: wrote {path} ({size:.0f} kB)")
    if size > LARGEST_KB:
        raise PlotInputError(f"{path} is {size:.0f} kB, more than {LARGEST_KB} kB")


def colour(corner):
    return COLOURS.get(corner)


def plot_gain(gains, path):
    fig, (ax,) = figure()
    for corner, data in gains.items():
        label = (f"{corner}, code {data['code']}: {data['gain_db']:.2f} dB, "
                 f"{data['bandwidth'] / 1e9:.2f} GHz")
        ax.semilogx(data["freq"], 20 * np.log10(np.abs(data["chain"])), color=colour(corner), label=label)
    ax.axvline(0.9e9, color="0.5", linestyle=":", linewidth=1)
    ax.set_xlim(1e7, 3e10)
    ax.set_ylim(-20, 20)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("chain gain (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(loc="lower left", fontsize=8)
    save(fig, path)


def plot_eye(eye, path):
    unit = link.UNIT_INTERVAL
    bits = prbs7(link.BITS)
    used = np.arange(link.SETTLE_BITS, link.BITS)
    offsets = np.linspace(-unit, unit, 129)
    fig, (ax,) = figure()

    # Fold two unit intervals about each sampling instant
    for index in used:
        moment = EYE_START + index * unit + eye["delay"]
        ax.plot(offsets * 1e12, np.interp(moment + offsets, eye["time"], eye["vod"]) * 1e3,
                color=COLOURS["tt"], linewidth=0.5, alpha=0.35)

    # Mark the inner eye at the sampling instant
    moments = EYE_START + used * unit + eye["delay"]
    values = np.interp(moments, eye["time"], eye["vod"])
    lowest_one, highest_zero = values[bits[used] == 1].min(), values[bits[used] == 0].max()
    ax.annotate("", xy=(0, lowest_one * 1e3), xytext=(0, highest_zero * 1e3),
                arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1})
    if eye["height"] > 0:
        decibels = 20 * np.log10(eye["height"] / link.AMPLITUDE_PPD)
        label = f" {eye['height'] * 1e3:.1f} mV, {decibels:.2f} dB"
    else:
        label = f" closed by {-eye['height'] * 1e3:.1f} mV"
    ax.text(0.02 * unit * 1e12, 0.5 * (lowest_one + highest_zero) * 1e3, label, fontsize=8, va="center")
    ax.set_xlim(-unit * 1e12, unit * 1e12)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("outp - outn (mV)")
    ax.grid(True, linewidth=0.3)
    save(fig, path)


def plot_load(loads, path):
    fig, (magnitude, phase) = figure(rows=2)
    for corner, data in loads.items():
        label = f"{corner}: {data['inductance'] * 1e9:.1f} nH, Q {data['quality']:.3f} at 500 MHz"
        magnitude.loglog(data["freq"], np.abs(data["zin"]), color=colour(corner), label=label)
        phase.semilogx(data["freq"], np.degrees(np.angle(data["zin"])), color=colour(corner))
    for ax in (magnitude, phase):
        ax.axvline(LOAD_AT, color="0.5", linestyle=":", linewidth=1)
        ax.grid(True, which="both", linewidth=0.3)
    magnitude.set_ylabel("|Zin| (ohm)")
    magnitude.legend(loc="upper left", fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(fig, path)


def plot_thd(sweeps, path):
    fig, (ax,) = figure()
    for corner, table in sweeps.items():
        ax.plot(table[:, 0], table[:, 1], color=colour(corner), marker=".", label=corner)
    ax.axhline(-30, color="0.5", linestyle="--", linewidth=1)
    ax.axvline(300, color="0.5", linestyle=":", linewidth=1)
    ax.set_xlabel("output amplitude (mVppd)")
    ax.set_ylabel("THD (dBc)")
    ax.grid(True, linewidth=0.3)
    ax.legend(loc="upper left", fontsize=8)
    save(fig, path)


def plot_compression(sweeps, path):
    fig, (ax,) = figure()
    for corner, table in sweeps.items():
        ax.semilogx(table[:, 0], table[:, 2] - table[0, 2], color=colour(corner), marker=".", label=corner)
    ax.axhline(-1, color="0.5", linestyle="--", linewidth=1)
    ax.set_xlabel("input amplitude (mVppd)")
    ax.set_ylabel("gain from its small-signal value (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(loc="lower left", fontsize=8)
    save(fig, path)


def chosen(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"plots are {', '.join(PLOTS)}; not {', '.join(unknown) or 'none'}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_datasheet.py", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/hunpeak",
                        help="output folder of signoff for signoff/hunpeak.toml")
    parser.add_argument("--model-sweeps", default="build/model",
                        help="folder with thd_sweep.csv and compression.csv")
    parser.add_argument("--only", type=chosen, default=list(PLOTS), help=f"comma-separated, of {','.join(PLOTS)}")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the images")
    args = parser.parse_args(argv)
    run, sweeps, out = Path(args.run), Path(args.model_sweeps), Path(args.out)

    # Read every input first, so a missing one writes no image
    try:
        inputs = {}
        for name in args.only:
            print(f"plot_datasheet: reading the inputs of {name}", flush=True)
            if name == "gain":
                inputs[name] = {corner: read_gain(run, corner) for corner in CORNERS}
            elif name == "eye":
                inputs[name] = read_eye(run)
            elif name == "load":
                inputs[name] = {corner: read_load(run, corner) for corner in CORNERS}
            elif name == "thd":
                inputs[name] = read_sweep(sweeps / "thd_sweep.csv", THD_HEADER)
            elif name == "compression":
                inputs[name] = read_sweep(sweeps / "compression.csv", COMPRESSION_HEADER)
            if name in MODEL_PLOTS:
                print(f"plot_datasheet: {name} has the corners {', '.join(inputs[name])}")

        out.mkdir(parents=True, exist_ok=True)
        drawers = {"gain": plot_gain, "eye": plot_eye, "load": plot_load, "thd": plot_thd,
                   "compression": plot_compression}
        for name in args.only:
            drawers[name](inputs[name], out / FILES[name])
    except (PlotInputError, RawFileError, MeasurementError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
