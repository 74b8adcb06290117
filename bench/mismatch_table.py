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
THD_MAX = -30.0
SAMPLES = 30

# Far-temperature figures: the worst of a corner and its limit
FAR = {"peaking_drift_db": (max, 2.0), "bw_drift_ghz": (min, 0.9), "tail_drift_mv": (min, 150.0)}
TAIL_DRIFT_CORNERS = ["slow_hot_low_r"]


def samples(folder, figures, worst=None):
    """{figure: {corner: [value of each mismatch sample]}} from the command logs of a signoff sim run.

    A figure that a run prints more than once (the far-temperature figures at tt, which has two far ends)
    gives the value that worst[figure] picks, or else the last one.
    """
    worst = worst or {}
    found = {figure: defaultdict(list) for figure in figures}
    for run in sorted(Path(folder).glob("*_sample_*")):
        corner = run.name.rpartition("_sample_")[0]
        log = run / "command.log"
        printed = defaultdict(list)
        for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text() if log.is_file() else ""):
            printed[name].append(float(value))
        for figure in figures:
            if not printed[figure]:
                raise MeasurementError(f"{run.name} printed no {figure}; see {log}")
            found[figure][corner].append(worst.get(figure, lambda values: values[-1])(printed[figure]))
    return found


def far_misses(corner, peaking, bandwidth, tail):
    """Names of the far-temperature limits that a corner's worst values miss."""
    found = []
    if peaking > FAR["peaking_drift_db"][1]:
        found.append("peaking")
    if bandwidth < FAR["bw_drift_ghz"][1]:
        found.append("bandwidth")
    if corner in TAIL_DRIFT_CORNERS and tail < FAR["tail_drift_mv"][1]:
        found.append("tail headroom")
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
    lines, outside, distorted, far_lines, far_outside = [], [], [], [], []
    try:
        if not folder.is_dir():
            raise MeasurementError(f"{folder} is missing; the run did not finish")
        found = samples(folder, ["gain_db", "found_code", "thd_dbc", *FAR], {figure: pick for figure, (pick, _) in FAR.items()})
        gains, codes, distortions = found["gain_db"], found["found_code"], found["thd_dbc"]
        run_date = datetime.date.fromtimestamp(max(run.stat().st_mtime for run in folder.iterdir())).isoformat()
        for corner in CORNERS:
            if len(gains[corner]) != SAMPLES or len(codes[corner]) != SAMPLES:
                raise MeasurementError(f"{corner} has {len(gains[corner])} gain and {len(codes[corner])} code samples, "
                                       f"not {SAMPLES} each; a run gave no value")
            gain = spread(gains[corner])
            code = spread(codes[corner])
            distortion = spread(distortions[corner])
            lines.append((corner, gain, code, distortion))
            if gain[2] < GAIN_LIMITS[0] or gain[3] > GAIN_LIMITS[1]:
                outside.append(corner)
            if distortion[3] > THD_MAX:
                distorted.append(corner)

            # Take the worst far-temperature figures of the corner
            worst = [pick(found[figure][corner]) for figure, (pick, _) in FAR.items()]
            far_lines.append((corner, *worst))
            if far_misses(corner, *worst):
                far_outside.append(f"{' and '.join(far_misses(corner, *worst))} at {corner}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print and record the table
    rows = ["   * - Corner", "     - Gain mean (dB)", "     - Gain sigma (dB)", "     - Gain mean -3 sigma (dB)",
            "     - Gain mean +3 sigma (dB)", "     - Code mean", "     - Code sigma", "     - Code mean +/-3 sigma",
            "     - THD mean (dBc)", "     - THD sigma (dB)", "     - THD mean +3 sigma (dBc)"]
    print(f"{'corner':15} {'mean':>7} {'sigma':>6} {'-3 sigma':>8} {'+3 sigma':>8}   {'code':>5} {'sigma':>5}"
          f"   {'thd':>7} {'sigma':>6} {'+3 sigma':>8}")
    for corner, gain, code, distortion in lines:
        print(f"{corner:15} {gain[0]:7.2f} {gain[1]:6.3f} {gain[2]:8.2f} {gain[3]:8.2f}   {code[0]:5.1f} {code[1]:5.2f}"
              f"   {distortion[0]:7.2f} {distortion[1]:6.3f} {distortion[3]:8.2f}")
        rows += [f"   * - {corner}", f"     - {gain[0]:.2f}", f"     - {gain[1]:.3f}", f"     - {gain[2]:.2f}",
                 f"     - {gain[3]:.2f}", f"     - {code[0]:.1f}", f"     - {code[1]:.2f}",
                 f"     - {code[2]:.1f} to {code[3]:.1f}", f"     - {distortion[0]:.2f}", f"     - {distortion[1]:.3f}",
                 f"     - {distortion[3]:.2f}"]
    if outside:
        verdict = (f"The mean +/-3 sigma of the gain leaves {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]} dB at "
                   f"{', '.join(outside)}, so the gain row is not met with this margin there.")
    else:
        verdict = f"At every corner the mean +/-3 sigma of the gain lies within {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]} dB."
    if distorted:
        verdict += (f" The mean +3 sigma of the THD lies above {THD_MAX:g} dBc at {', '.join(distorted)}, "
                    "so the THD row is not met with this margin there.")
    else:
        verdict += f" At every corner the mean +3 sigma of the THD lies at or below {THD_MAX:g} dBc."
    print(verdict)

    # Print and record the worst far-temperature figures
    far_rows = ["   * - Corner", "     - Highest peaking (dB)", "     - Lowest bandwidth (GHz)", "     - Lowest tail VDS (mV)"]
    print(f"{'corner':15} {'peaking':>8} {'bw':>7} {'tail':>7}   (worst sample at the far temperature)")
    for corner, peaking, bandwidth, tail in far_lines:
        print(f"{corner:15} {peaking:8.3f} {bandwidth:7.3f} {tail:7.1f}")
        far_rows += [f"   * - {corner}", f"     - {peaking:.3f}", f"     - {bandwidth:.3f}", f"     - {tail:.1f}"]
    if far_outside:
        far_verdict = f"At the far temperature the worst sample misses {'; '.join(far_outside)}."
    else:
        far_verdict = (f"At the far temperature every sample holds peaking within {FAR['peaking_drift_db'][1]:g} dB and "
                       f"bandwidth of at least {FAR['bw_drift_ghz'][1]:g} GHz at every corner, and tail VDS of at least "
                       f"{FAR['tail_drift_mv'][1]:g} mV at {', '.join(TAIL_DRIFT_CORNERS)}.")
    print(far_verdict)
    text = "\n".join([
        f"Run on {run_date} with the drawn gain stages extracted and the other blocks on their schematics, by ``make mismatch``, which runs ``{args.command}``, "
        f"with {SAMPLES} samples per corner.",
        "",
        *list_table(rows),
        "",
        verdict,
        "",
        "Each part is calibrated at the corner's own temperature and then moved to the far end of -40 to 85 C "
        "at its found code (both ends at tt). The worst sample of each corner reads:",
        "",
        *list_table(far_rows),
        "",
        far_verdict,
    ])
    if not write_block(args.document, "mismatch", text):
        return 1
    return 1 if outside or distorted or far_outside else 0


if __name__ == "__main__":
    sys.exit(main())
