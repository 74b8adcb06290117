#!/usr/bin/env python3
"""Input CM range of the trimmed chain"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.document import list_table  # noqa: E402
from hunpeak.measure import MeasurementError  # noqa: E402

FIGURES = ["gain_db", "bw_ghz", "peaking_db", "tail_vds_mv", "thd_dbc", "h2_dbc", "h3_dbc"]
HEADINGS = ["Gain (dB)", "Bandwidth (GHz)", "Peaking (dB)", "Lowest tail VDS (mV)", "THD (dBc)", "H2 (dBc)", "H3 (dBc)"]
GAIN_LIMITS = (12.5, 15.5)
TAIL_MIN_MV = 150.0
THD_MAX_DBC = -30.0


def read_corner(log):
    """{offset in mV: {figure: value}} from one corner's command log."""
    printed = dict(re.findall(r"(?m)^(cm_\w+) = ([-+0-9.eE]+)$", log.read_text()))
    steps = {}
    for name, value in printed.items():
        if name.endswith("_offset_mv"):
            steps[int(float(value))] = name[:-len("_offset_mv")]
    if not steps:
        raise MeasurementError(f"{log} printed no input CM step")
    table = {}
    for offset, prefix in sorted(steps.items()):
        missing = [figure for figure in FIGURES if f"{prefix}_{figure}" not in printed]
        if missing:
            raise MeasurementError(f"{log} printed no {', '.join(missing)} at vref {offset:+d} mV")
        table[offset] = {figure: float(printed[f"{prefix}_{figure}"]) for figure in FIGURES}
    return table


def level(offset):
    return "vref" if offset == 0 else f"vref {offset:+d} mV"


def misses(figures):
    """Names of the limits that one step misses."""
    found = []
    if not GAIN_LIMITS[0] <= figures["gain_db"] <= GAIN_LIMITS[1]:
        found.append("gain")
    if figures["tail_vds_mv"] < TAIL_MIN_MV:
        found.append("tail headroom")
    if figures["thd_dbc"] > THD_MAX_DBC:
        found.append("THD")
    return found


def held_range(table):
    """Lowest and highest offset of the unbroken run of steps around vref at which every limit holds, or None."""
    offsets = sorted(table)
    if 0 not in table or misses(table[0]):
        return None
    low = high = offsets.index(0)
    while low > 0 and not misses(table[offsets[low - 1]]):
        low -= 1
    while high < len(offsets) - 1 and not misses(table[offsets[high + 1]]):
        high += 1
    return offsets[low], offsets[high]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/input_cm_report.py")
    parser.add_argument("folder", help="the input_cm folder of the signoff sim run, with a folder for each corner")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # Read every corner's steps
    print(f"reading {folder}")
    try:
        logs = sorted(folder.glob("*/command.log"))
        if not logs:
            raise MeasurementError(f"{folder} holds no command log; the run did not finish")
        tables = {log.parent.name: read_corner(log) for log in logs}
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the table and each corner's range
    rows = ["   * - Corner", "     - Input CM from vref (mV)", *(f"     - {heading}" for heading in HEADINGS), "     - Misses"]
    verdicts = []
    for corner, table in tables.items():
        for offset, figures in table.items():
            rows += [f"   * - {corner}", f"     - {offset:+d}", *(f"     - {figures[figure]:g}" for figure in FIGURES),
                     f"     - {', '.join(misses(figures)) or 'none'}"]
        held = held_range(table)
        if held is None:
            verdicts.append(f"At {corner} a limit is missed with the input CM at vref.")
        else:
            verdicts.append(f"At {corner} gain, tail headroom and THD hold from {level(held[0])} to {level(held[1])}.")
    print("\n".join(list_table(rows)))
    print()
    print("\n".join(verdicts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
