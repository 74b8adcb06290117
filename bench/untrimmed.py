#!/usr/bin/env python3
"""Untrimmed hunpeak: the whole circuit in manual mode at the centre code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402

CENTRE_CODE = 16


def main():
    try:
        settings = trimmed.environment()
        result = trimmed.frozen(settings, CENTRE_CODE)
    except (trimmed.BenchError, trimmed.RawFileError, trimmed.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"manual_code = {CENTRE_CODE}")
    print(f"gain_db = {result['gain_db']:.3f}")
    print(f"stage1_db = {result['first_db']:.3f}")
    print(f"bw_ghz = {result['bandwidth'] / 1e9:.4f}")
    print(f"peaking_db = {result['peaking']:.3f}")
    for other, far_db in result["far"].items():
        print(f"gain at {other:g} C at code {CENTRE_CODE}")
        print(f"far_{'m' if other < 0 else ''}{abs(other):g}c_db = {far_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
