#!/usr/bin/env python3
"""Calibration with vref rising together with vdd"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402

# vref follows the 0.2 us supply ramp, and rst_n rises at its stated minimum of 2 us after vdd settles
RAMPED = "vref_src vref_drive 0 pwl(0 0 0.2u {vref})"


def main():
    try:
        settings = trimmed.environment()
        held, fingerprint, held_ratio = trimmed.calibrate(settings, first_ratio=True)
        print(f"found_code_held = {held}")
        ramped, again, ramped_ratio = trimmed.calibrate(settings, name="calibrate_ramped", reference=RAMPED, first_ratio=True)
        print(f"found_code_ramped = {ramped}")

        # Check that both runs saw one mismatch draw
        trimmed.same_draw("draw_difference_mv", fingerprint, again, "the two calibrations' bias")
        print(f"code_shift = {ramped - held}")

        # The ratio that the first decision sees, per stage, against the held run's
        print(f"ratio_first = {ramped_ratio:.5f}")
        print(f"ratio_shift_db = {20 * math.log10(ramped_ratio / held_ratio):.4f}")
    except trimmed.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
