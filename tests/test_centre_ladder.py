"""Known answers for the ladder ratio centring"""

import pytest

from bench import centre_ladder

ROW = """[[spec]]
name = "ladder_step"
min = 99.0

[[spec]]
name = "ladder_ratio"
figure = "ladder.ratio"
min = 2.0398
max = 2.0603
unit = ""
about = "Threshold over step, 2.05 by design to within 0.5 %"

[[spec]]
name = "dac_monotonic"
min = 1
"""

LADDER = "".join(f"x{index} a b vss res l=20.75 $ unit\n" for index in range(6)).replace("x2 ", "xlower2 ")


# Ratio

def test_gains_above_centre_lower_the_ratio():
    gains = {"tt": 14.43, "slow_cold": 14.14, "slow_cold_low_r": 14.30, "slow_hot_low_r": 14.73, "fast_hot": 14.89}
    ratio, shift_db = centre_ladder.centred_ratio(2.05, gains)
    assert shift_db == pytest.approx(-0.515)
    assert ratio == pytest.approx(1.990)


def test_centred_gains_keep_the_ratio():
    ratio, shift_db = centre_ladder.centred_ratio(1.99, {"tt": 13.7, "fast_hot": 14.3})
    assert shift_db == pytest.approx(0.0) and ratio == 1.99


def test_missing_gain_is_an_error(tmp_path):
    for corner in centre_ladder.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("found_code = 15\ngain_db = 14.2\n")
    assert centre_ladder.corner_gains(tmp_path)["fast_hot"] == 14.2
    (tmp_path / "tt" / "command.log").write_text("found_code = 15\n")
    with pytest.raises(centre_ladder.CentringError, match="no gain_db"):
        centre_ladder.corner_gains(tmp_path)


# Row and fault

def test_only_the_ratio_row_moves():
    text = centre_ladder.set_row_bounds(ROW, 1.99)
    assert 'min = 1.9801\nmax = 1.9999\n' in text and "1.99 by design" in text
    assert text.startswith('[[spec]]\nname = "ladder_step"\nmin = 99.0\n')
    assert text.endswith('name = "dac_monotonic"\nmin = 1\n')


def test_fault_drops_one_digit_of_one_unit():
    patch = centre_ladder.fault_patch("Deliberate test bug: a dropped digit.\n\n--- a/old\n", LADDER)
    assert patch.startswith("Deliberate test bug: a dropped digit.\n\n--- a/spice/cal_ladder.spice\n+++ b/spice/cal_ladder.spice\n")
    assert "-xlower2 a b vss res l=20.75 $ unit\n+xlower2 a b vss res l=2.75 $ unit\n" in patch
    changed = [line for line in patch.splitlines() if line.startswith(("+", "-")) and line[:3] not in ("---", "+++")]
    assert len(changed) == 2
