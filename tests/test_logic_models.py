"""The sequencer's model cards at DC"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build/cosim"
EXPECTED = {"code4": 1, "code3": 0, "code2": 1, "code1": 1, "code0": 0, "half": 1, "step": 0, "zero": 1, "strobe": 0, "done": 0}


def operating_point(tmp_path, card):
    if not card.is_file():
        pytest.fail(f"{card} is missing; run make cosim")
    deck = tmp_path / "man_code_dc.cir"
    deck.write_text((ROOT / "tests/cases/man_code_dc.cir").read_text().replace("MODEL", f'.include "{card}"'))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    levels = {name: float(value) for name, value in re.findall(r"v\((\w+)\) = (\S+)", done.stdout)}
    if set(levels) != set(EXPECTED):
        pytest.fail(f"ngspice printed {sorted(levels)}:\n{done.stdout}{done.stderr}")
    print(f"{card.name}: {levels}")
    return {name: int(level > 0.9) for name, level in levels.items()}


def test_table_at_rest_follows_man_code(tmp_path):
    assert operating_point(tmp_path, COSIM / "sar_cal_rest.spice") == EXPECTED


def test_cosim_holds_outputs_at_zero_at_dc(tmp_path):
    # d_cosim evaluates the Verilated model only in transient steps, which is why
    # the frozen-code runs use the table at rest
    assert operating_point(tmp_path, COSIM / "sar_cal_cosim.spice") == dict.fromkeys(EXPECTED, 0)
