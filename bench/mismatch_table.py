#!/usr/bin/env python3
"""Mismatch spread of the trimmed gain"""

import argparse
import datetime
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.document import list_table, write_block  # noqa: E402
from hunpeak.measure import MeasurementError, spread  # noqa: E402

DOCUMENT = ROOT / "doc/verification_mismatch.rst"
CORNERS = ["tt", "slow_cold", "slow_cold_low_r", "slow_hot_low_r", "fast_hot"]
GAIN_LIMITS = (12.5, 15.5)
SAMPLES = 30


def samples(folder, figures):
    """{figure: {corner: [value of each mismatch sample]}} from the command logs of a signoff sim run."""
    found = {figure: defaultdict(list) for figure in figures}
    for run in sorted(Path(folder).glob("*_sample_*")):
        corner = run.name.rpartition("_sample_")[0]
        log = run / "command.log"
        printed = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text())) if log.is_file() else {}
        for figure in figures:
            if figure not in printed:
                raise MeasurementError(f"{run.name} printed no {figure}; see {log}")
            found[figure][corner].append(float(printed[figure]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/mismatch_table.py")
    parser.add_argument("folder", help="the trimmed folder of the signoff sim run, with a folder for each sample")
    parser.add_argument("--command", required=True, help="the signoff command that made the run, for the document")
    parser.add_argument("--document", default=DOCUMENT, type=Path, help="document with the block to replace")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # Read the samples of each corner, then work out each corner's spread
    print(f"reading {folder}")
    lines, outside = [], []
    try:
        if not folder.is_dir():
            raise MeasurementError(f"{folder} is missing; the run did not finish")
        found = samples(folder, ["gain_db", "found_code"])
        gains, codes = found["gain_db"], found["found_code"]
        run_date = datetime.date.fromtimestamp(max(run.stat().st_mtime for run in folder.iterdir())).isoformat()
        for corner in CORNERS:
            if len(gains[corner]) != SAMPLES or len(codes[corner]) != SAMPLES:
                raise MeasurementError(f"{corner} has {len(gains[corner])} gain and {len(codes[corner])} code samples, "
                                       f"not {SAMPLES} each; a run gave no value")
            gain = spread(gains[corner])
            code = spread(codes[corner])
            lines.append((corner, gain, code))
            if gain[2] < GAIN_LIMITS[0] or gain[3] > GAIN_LIMITS[1]:
                outside.append(corner)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print and record the table
    rows = ["   * - Corner", "     - Gain mean (dB)", "     - Gain sigma (dB)", "     - Gain mean -3 sigma (dB)",
            "     - Gain mean +3 sigma (dB)", "     - Code mean", "     - Code sigma", "     - Code mean +/-3 sigma"]
    print(f"{'corner':10} {'mean':>7} {'sigma':>6} {'-3 sigma':>8} {'+3 sigma':>8}   {'code':>5} {'sigma':>5}")
    for corner, gain, code in lines:
        print(f"{corner:10} {gain[0]:7.2f} {gain[1]:6.3f} {gain[2]:8.2f} {gain[3]:8.2f}   {code[0]:5.1f} {code[1]:5.2f}")
        rows += [f"   * - {corner}", f"     - {gain[0]:.2f}", f"     - {gain[1]:.3f}", f"     - {gain[2]:.2f}",
                 f"     - {gain[3]:.2f}", f"     - {code[0]:.1f}", f"     - {code[1]:.2f}",
                 f"     - {code[2]:.1f} to {code[3]:.1f}"]
    if outside:
        verdict = (f"The mean +/-3 sigma of the gain leaves {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]} dB at "
                   f"{', '.join(outside)}, so the gain row is not met with this margin there.")
    else:
        verdict = f"At every corner the mean +/-3 sigma of the gain lies within {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]} dB."
    print(verdict)
    text = "\n".join([
        f"Run on {run_date} with the drawn gain stages extracted and the other blocks on their schematics, by ``make mismatch``, which runs ``{args.command}``, "
        f"with {SAMPLES} samples per corner.",
        "",
        *list_table(rows),
        "",
        verdict,
    ])
    if not write_block(args.document, "mismatch", text):
        return 1
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
