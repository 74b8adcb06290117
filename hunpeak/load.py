"""L and Q of an active-inductor load from its Zin"""

import argparse
import os
import sys
from pathlib import Path

from .measure import MeasurementError, load_lq
from .raw import RawFileError, axis, read_raw, trace


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hunpeak.load")
    parser.add_argument("raw", nargs="?", help="raw file with the trace zin (default $SIGNOFF_DIR/load.raw)")
    parser.add_argument("--at", type=float, default=500e6, help="frequency in Hz")
    args = parser.parse_args(argv)
    path = Path(args.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "load.raw")
    try:
        traces = read_raw(path)
        # ngspice names a written vector v(zin) or zin depending on how it was made
        zin = trace(traces, "zin" if "zin" in traces else "v(zin)")
        inductance, quality = load_lq(axis(traces), zin, args.at)
    except (RawFileError, MeasurementError) as error:
        print(f"error: load of {path}: {error}", file=sys.stderr)
        return 1
    print(f"zin_l_nh = {inductance * 1e9:.3f}")
    print(f"zin_q = {quality:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
