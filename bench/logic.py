#!/usr/bin/env python3
"""Logic testbenches of sar_cal"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/sar_cal.sv"
BENCH = "tests/logic/sar_cal_tb.sv"
RESET_BENCH = "tests/logic/sar_cal_reset_tb.sv"
TARGETS = "tests/cases/sar_cal_targets.txt"
BUILD_MINUTES = 10
RUN_MINUTES = 2


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The integer printed once as 'name = N' in a bench's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"{name} is printed {len(found)} times, expected once")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name} reads '{value}', not a count")
    return int(value)


def run(command, log, minutes):
    print(f"running {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not finish: {error}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def check_sources():
    for path in (RTL, BENCH, RESET_BENCH, TARGETS):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")


def bench_failures(out):
    failures = {}

    # Run the self-checking bench in Verilator, as d_cosim does
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "sar_cal_tb",
         "-Mdir", str(out / "verilator"), "-o", "sar_cal_tb", BENCH, RTL], out / "verilator_build.log", BUILD_MINUTES)
    text = run([str(out / "verilator" / "sar_cal_tb"), f"+targets={TARGETS}"], out / "verilator_bench.log", RUN_MINUTES)
    failures["verilator"] = read_figure(text, "failures")

    # Run it again in Icarus, which keeps X and Z
    run(["iverilog", "-g2012", "-o", str(out / "sar_cal_tb.vvp"), BENCH, RTL], out / "icarus_build.log", BUILD_MINUTES)
    text = run(["vvp", "-n", str(out / "sar_cal_tb.vvp"), f"+targets={TARGETS}"], out / "icarus_bench.log", RUN_MINUTES)
    failures["icarus"] = read_figure(text, "failures")

    for simulator, count in failures.items():
        print(f"{simulator}: {count} failed checks, {out / (simulator + '_bench.log')}")
    return sum(failures.values())


def unknown_outputs(out):
    run(["iverilog", "-g2012", "-o", str(out / "sar_cal_reset_tb.vvp"), RESET_BENCH, RTL], out / "reset_build.log", BUILD_MINUTES)
    text = run(["vvp", "-n", str(out / "sar_cal_reset_tb.vvp")], out / "reset.log", RUN_MINUTES)
    if read_figure(text, "samples") == 0:
        raise BenchError("the reset test took no sample")
    return read_figure(text, "unknown_outputs")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        check_sources()
        failures = bench_failures(out)
        unknown = unknown_outputs(out)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
