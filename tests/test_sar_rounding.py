"""The search against an ideal comparator, in d_cosim"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CARD = ROOT / "build/cosim/sar_cal_cosim.spice"
TARGETS = [code + fraction for code in range(31) for fraction in (0.3, 0.7)]


def search(tmp_path, target):
    if not CARD.is_file():
        pytest.fail(f"{CARD} is missing; run make cosim")
    text = (ROOT / "tests/cases/sar_rounding.cir").read_text()
    deck = tmp_path / f"sar_{target:.1f}.cir"
    deck.write_text(text.replace("MODEL", f'.include "{CARD}"').replace("TARGET", f"{target:g}"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"(?m)^(cycles|final) = (\S+)", done.stdout))
    if set(values) != {"cycles", "final"}:
        pytest.fail(f"no result for target {target}:\n{done.stdout}{done.stderr}")
    return float(values["cycles"]), float(values["final"])


@pytest.mark.parametrize("target", TARGETS)
def test_final_value_rounds_to_the_target(tmp_path, target):
    cycles, final = search(tmp_path, target)
    print(f"target {target:.1f}: final {final:.1f} after {cycles:.2f} cycles")
    assert abs(final - target) <= 0.5
    assert 19 <= cycles <= 20
