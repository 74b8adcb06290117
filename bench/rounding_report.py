#!/usr/bin/env python3
"""Rounding of the found code against the code sweep"""

import argparse
import csv
import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.document import list_table, write_block  # noqa: E402
from hunpeak.measure import MeasurementError, rounding  # noqa: E402

DOCUMENT = ROOT / "doc/verification_mismatch.rst"
PLOT = ROOT / "doc/rounding_sweep.png"
CODES = 32
NEIGHBOURS = 3


def read_sweep(path):
    """Gains at every code with half off, the found code, its gain with half on, and the ladder's levels."""
    gains, found, found_half, ladder = {}, None, None, {}
    with open(path, newline="") as table:
        for entry in csv.DictReader(table):
            if entry["code"] in ("threshold", "step", "target"):
                ladder[entry["code"]] = float(entry["gain"])
            elif entry["half"] == "1":
                found, found_half = int(entry["code"]), float(entry["gain"])
            else:
                gains[int(entry["code"])] = float(entry["gain"])
    if sorted(gains) != list(range(CODES)) or found is None or len(ladder) != 3:
        raise MeasurementError(f"{path} holds codes {sorted(gains)}, found code {found} and {', '.join(ladder) or 'no ladder levels'}; "
                               f"it needs codes 0 to {CODES - 1}, the found code, the threshold, the step and the target")
    return np.array([gains[code] for code in range(CODES)]), found, found_half, ladder


def read_decisions(path):
    with open(path, newline="") as table:
        decisions = [(int(entry["trial"]), float(entry["sampled"]), float(entry["threshold"]), int(entry["kept"]))
                     for entry in csv.DictReader(table)]
    if len(decisions) != 5:
        raise MeasurementError(f"{path} holds {len(decisions)} decisions, not 5")
    return decisions


def decibels(value):
    return 20 * np.log10(value)


def draw(path, gains, found, found_half, target):
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    # Draw the whole sweep and the codes around the found one
    figure, panels = pyplot.subplots(1, 2, figsize=(6.0, 2.6), dpi=90)
    codes = np.arange(CODES)
    near = slice(max(0, found - NEIGHBOURS), min(CODES, found + NEIGHBOURS + 1))
    for axes, shown in ((panels[0], slice(0, CODES)), (panels[1], near)):
        axes.plot(codes[shown], decibels(gains[shown]), "o", markersize=3, color="tab:blue", label="half off")
        axes.plot([found + 0.5], [decibels(found_half)], "s", markersize=4, color="tab:red", label=f"code {found}, half on")
        axes.axhline(decibels(target), color="black", linewidth=0.7, linestyle="--", label="ladder target")
        axes.set_xlabel("code")
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("replica step gain (dB)")
    panels[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()

    # Store it with a small palette to keep the file to a few kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=16).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/rounding_report.py")
    parser.add_argument("folder", help="run folder of the trimmed testbench with rounding.csv and decisions.csv")
    parser.add_argument("--command", required=True, help="the command that made the run, for the document")
    parser.add_argument("--document", default=DOCUMENT, type=Path, help="document with the block to replace")
    parser.add_argument("--plot", default=PLOT, type=Path, help="PNG to draw")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # Read the sweep and the decisions
    print(f"reading {folder}")
    try:
        gains, found, found_half, ladder = read_sweep(folder / "rounding.csv")
        target = ladder["target"]
        decisions = read_decisions(folder / "decisions.csv")
        bracketed, nearest = rounding(gains, found, found_half, target)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    run_date = datetime.date.fromtimestamp((folder / "rounding.csv").stat().st_mtime).isoformat()
    target_db = decibels(target)

    # Print the whole sweep
    print(f"target {target:.4f} ({target_db:.3f} dB)")
    print(f"{'code':>4} {'half':>4} {'gain':>7} {'dB':>7} {'from target':>11}")
    for code, gain in enumerate(gains):
        print(f"{code:4d} {'off':>4} {gain:7.4f} {decibels(gain):7.3f} {decibels(gain) - target_db:+11.3f}")
    print(f"{found:4d} {'on':>4} {found_half:7.4f} {decibels(found_half):7.3f} {decibels(found_half) - target_db:+11.3f}")

    # Judge the found code
    closest = int(np.argmin(np.abs(gains - target)))
    below = int(np.searchsorted(gains, target)) - 1
    if bracketed:
        place = f"The target lies between codes {found} and {found + 1} with half off, as the search decided."
    else:
        place = (f"The target lies between codes {below} and {below + 1} with half off, "
                 f"so decisions exactly at this target would have given code {below}, not {found}.")
    if nearest:
        verdict = f"Code {found} with half on is the nearest value to the target ({decibels(found_half) - target_db:+.3f} dB)."
    else:
        verdict = (f"Code {found} with half on is not the nearest value to the target: it lies "
                   f"{decibels(found_half) - target_db:+.3f} dB from it, and code {closest} with half off "
                   f"{decibels(gains[closest]) - target_db:+.3f} dB.")
    print(place)
    print(verdict)

    # Print what the comparator saw
    print(f"{'trial':>5} {'xp - xn mV':>10} {'refp - refn mV':>14} {'kept':>4}")
    against = []
    for trial, sampled, threshold, kept in decisions:
        print(f"{trial:5d} {sampled * 1e3:10.2f} {threshold * 1e3:12.2f} {kept:4d}")
        if kept and sampled >= threshold:
            against.append(f"code {trial} was kept although xp - xn was {(sampled - threshold) * 1e3:.2f} mV above refp - refn")
        elif not kept and sampled < threshold:
            against.append(f"code {trial} was cleared although xp - xn was {(threshold - sampled) * 1e3:.2f} mV below refp - refn")
    if against:
        decided = (f"The comparator decided against the sign of its input at {len(against)} of the five trials: "
                   + "; ".join(against) + ".")
    else:
        decided = "Every decision follows the sign of the sampled change less the threshold."
    print(decided)

    # Record the result
    rows = ["   * - Code", "     - Half", "     - Gain", "     - Gain (dB)", "     - From target (dB)"]
    for code in range(max(0, found - NEIGHBOURS), min(CODES, found + NEIGHBOURS + 1)):
        rows += [f"   * - {code}", "     - off", f"     - {gains[code]:.4f}", f"     - {decibels(gains[code]):.3f}",
                 f"     - {decibels(gains[code]) - target_db:+.3f}"]
    rows += [f"   * - {found}", "     - on", f"     - {found_half:.4f}", f"     - {decibels(found_half):.3f}",
             f"     - {decibels(found_half) - target_db:+.3f}"]
    trials = ["   * - Trial code", "     - xp - xn (mV)", "     - refp - refn (mV)", "     - Kept"]
    for trial, sampled, threshold, kept in decisions:
        trials += [f"   * - {trial}", f"     - {sampled * 1e3:.2f}", f"     - {threshold * 1e3:.2f}",
                   f"     - {'yes' if kept else 'no'}"]
    text = "\n".join([
        f"Run on {run_date} at tt, with the drawn gain stages extracted and the other blocks on their schematics, by ``{args.command}``, without mismatch. "
        f"The search found code {found}. At the operating point the threshold (refp - refn) is "
        f"{ladder['threshold'] * 1e3:.2f} mV and the step {ladder['step'] * 1e3:.2f} mV, so with the division of "
        f"{ladder['threshold'] / (ladder['step'] * target):.3f} the target is {target:.4f} ({target_db:.3f} dB).",
        "",
        *list_table(rows),
        "",
        f"{place} {verdict}",
        "",
        "The comparator saw the following at each decision of the same run, 0.2 ns before the strobe rises.",
        "",
        *list_table(trials),
        "",
        decided,
    ])
    if not write_block(args.document, "rounding", text):
        return 1
    draw(args.plot, gains, found, found_half, target)
    print(f"drew {args.plot} ({args.plot.stat().st_size} bytes)")
    return 0 if nearest and bracketed else 1


if __name__ == "__main__":
    sys.exit(main())
