#!/usr/bin/env python3
"""THD and compression sweeps of the behavioural model"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hunpeak.fit import fundamental, peaked  # noqa: E402
from hunpeak.measure import MeasurementError, thd  # noqa: E402
from hunpeak.raw import RawFileError  # noqa: E402
from model import FREQUENCY, PERIODS, SETTLE_PERIODS, model_outputs  # noqa: E402
from trimmed import BenchError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
OUTPUT = ROOT / "build/model"
THD_OUTPUTS = np.concatenate([[0.05], np.arange(1, 16) * 0.1])
COMPRESSION_INPUTS = np.geomspace(0.01, 1.0, 25)
NAMES = {"gain_db": "gain", "f_p1_ghz": "f_p1", "f_p2_ghz": "f_p2", "f_z_ghz": "f_z", "vsat_mv": "vsat"}
SCALES = {"dB": None, "GHz": 1e9, "mV": 1e-3}


def read_parameters(folder):
    """Model parameters of one corner from the model testbench's run folder."""
    table = folder / "model_parameters.csv"
    if not table.is_file():
        raise BenchError(f"{table} is missing; run the model testbench at this corner first")
    rows = list(csv.DictReader(table.open()))
    found = {row["name"]: (float(row["value"]), row["unit"]) for row in rows}
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BenchError(f"{table} has no {', '.join(missing)}")
    parameters = {}
    for name, (value, unit) in found.items():
        if name not in NAMES:
            continue
        if not np.isfinite(value):
            raise BenchError(f"{table} gives {name} = {value}")
        scale = SCALES[unit]
        parameters[NAMES[name]] = 10 ** (value / 20) if scale is None else value * scale
    return parameters, rows


def settled(time, wave):
    return wave[time > SETTLE_PERIODS / FREQUENCY]


def thd_sweep(folder, parameters):
    """THD against output swing at 150 MHz."""
    gain = abs(peaked(FREQUENCY, parameters["gain"], parameters["f_p1"], parameters["f_p2"], parameters["f_z"]))
    _, time, waves = model_outputs({"dir": folder}, parameters, THD_OUTPUTS / gain / 2, name="model_thd", ac=False)
    rows = []
    for wave in waves:
        swing = np.ptp(settled(time, wave))
        rows.append((swing, thd(time, wave, FREQUENCY, periods=PERIODS)))
    return rows


def compression_sweep(folder, parameters):
    """Fundamental output and gain against input level at 150 MHz."""
    _, time, waves = model_outputs({"dir": folder}, parameters, COMPRESSION_INPUTS / 2, name="model_compression", ac=False)
    rows = []
    for level, wave in zip(COMPRESSION_INPUTS, waves):
        output = 2 * fundamental(time, wave, FREQUENCY, PERIODS)
        rows.append((level, output, 20 * np.log10(output / level)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["thd", "compression"])
    parser.add_argument("fits", type=Path, help="the model testbench's folder of corner runs (spec/model)")
    arguments = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    try:
        # Gather the fitted parameters
        fitted = {}
        with (OUTPUT / "params.csv").open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["corner", "name", "value", "unit"])
            for corner in CORNERS:
                fitted[corner], rows = read_parameters(arguments.fits / corner)
                writer.writerows([corner, row["name"], row["value"], row["unit"]] for row in rows)
        print(f"wrote {OUTPUT / 'params.csv'}")

        # Sweep every corner
        if arguments.sweep == "thd":
            table, header = OUTPUT / "thd_sweep.csv", ["corner", "output_mvppd", "thd_dbc"]
        else:
            table, header = OUTPUT / "compression.csv", ["corner", "input_mvppd", "output_mvppd", "gain_db"]
        lines = []
        for corner in CORNERS:
            folder = OUTPUT / "sweeps" / corner
            folder.mkdir(parents=True, exist_ok=True)
            print(f"{arguments.sweep} sweep at {corner}", flush=True)
            if arguments.sweep == "thd":
                for swing, distortion in thd_sweep(folder, fitted[corner]):
                    lines.append([corner, f"{swing * 1e3:.1f}", f"{distortion:.2f}"])
                    print(f"  {swing * 1e3:7.1f} mVppd  {distortion:7.2f} dBc")
            else:
                for level, output, gain in compression_sweep(folder, fitted[corner]):
                    lines.append([corner, f"{level * 1e3:.2f}", f"{output * 1e3:.1f}", f"{gain:.3f}"])
                    print(f"  {level * 1e3:7.2f} mVppd in  {output * 1e3:7.1f} mVppd out  {gain:6.3f} dB")
        with table.open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(header)
            writer.writerows(lines)
        print(f"wrote {table}")
    except (BenchError, RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
