"""Known answers for the mismatch, rounding and input CM reports"""

import numpy as np
import pytest

from bench import input_cm_report, mismatch_table, rounding_report
from bench.document import DocumentError, replace_block

SKELETON = "Title\n=====\n\n.. begin mismatch\n\nold\n\n.. end mismatch\n\n.. begin rounding\n\nold\n\n.. end rounding\n"


@pytest.fixture
def document(tmp_path):
    path = tmp_path / "doc.rst"
    path.write_text(SKELETON)
    return path


# Document blocks

def test_block_is_replaced_and_the_rest_kept(document):
    replace_block(document, "mismatch", "new table")
    text = document.read_text()
    assert "new table" in text and text.count("old") == 1
    assert text.startswith("Title\n") and text.endswith(".. end rounding\n")


def test_missing_or_doubled_block_fails(document, tmp_path):
    with pytest.raises(DocumentError, match="exactly one pair"):
        replace_block(document, "spread", "text")
    document.write_text(SKELETON + SKELETON)
    with pytest.raises(DocumentError, match="exactly one pair"):
        replace_block(document, "mismatch", "text")
    with pytest.raises(DocumentError, match="no such"):
        replace_block(tmp_path / "absent.rst", "mismatch", "text")


# Mismatch table

def run_folder(folder, sigma, count=30, skip=None, thd_sigma=None, far=None):
    """Command logs of 30 samples per corner, as a signoff sim run leaves them.

    The far-temperature figures of sample 5 are replaced by far[corner] where given, and tt prints them
    once for each far end, the cold end worse.
    """
    rng = np.random.default_rng(3)
    thd_sigma, far = thd_sigma or {}, far or {}
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "command.log").write_text("found_code = 17\ngain_db = 14.4\n")
    for corner in mismatch_table.CORNERS:
        for sample in range(1, count + 1):
            run = folder / f"{corner}_sample_{70000 + sample}"
            run.mkdir()
            gain = 14.0 + sigma.get(corner, 0.2) * rng.standard_normal()
            lines = ["running calibrate", f"found_code = {17 + rng.integers(-1, 2)}", "running frozen"]
            if (corner, sample) != skip:
                lines.append(f"gain_db = {gain:.3f}")
            ends = [(1.4, 1.3, 175.0), (1.2, 1.5, 190.0)] if corner == "tt" else [(1.3, 1.4, 180.0)]
            if sample == 5 and corner in far:
                ends[0] = far[corner]
            for peaking, bandwidth, tail in ends:
                lines += [f"gain_drift_db = {gain:.3f}", f"bw_drift_ghz = {bandwidth:.4f}",
                          f"peaking_drift_db = {peaking:.3f}", f"tail_drift_mv = {tail:.1f}"]
            lines.append(f"thd_dbc = {-34.0 + thd_sigma.get(corner, 0.5) * rng.standard_normal():.2f}")
            (run / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_mismatch_table_within_the_window(document, tmp_path):
    folder = run_folder(tmp_path / "trimmed", {})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 0
    text = document.read_text()
    assert "make mismatch" in text and "At every corner" in text and "old" in text


def test_mismatch_table_says_when_three_sigma_leaves_the_window(document, tmp_path):
    folder = run_folder(tmp_path / "trimmed", {"slow_cold": 0.8})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 1
    assert "leaves 12.5 to 15.5 dB at slow_cold," in document.read_text()


def test_mismatch_table_gives_thd_mean_plus_three_sigma(document, tmp_path):
    folder = run_folder(tmp_path / "trimmed", {})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 0
    text = document.read_text()
    assert "THD mean +3 sigma (dBc)" in text and "mean +3 sigma of the THD lies at or below -30 dBc" in text
    folder = run_folder(tmp_path / "spread", {}, thd_sigma={"slow_cold": 1.5})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 1
    assert "lies above -30 dBc at slow_cold," in document.read_text()


def test_mismatch_table_gives_the_worst_far_temperature_sample(document, tmp_path):
    folder = run_folder(tmp_path / "trimmed", {})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 0
    tt = document.read_text().split("   * - tt")[-1].split("   * - slow_cold")[0]
    assert "1.400" in tt and "1.300" in tt and "175.0" in tt
    folder = run_folder(tmp_path / "cooled", {}, far={"slow_hot_low_r": (2.1, 1.4, 145.0), "slow_cold": (1.3, 1.4, 140.0)})
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 1
    text = document.read_text()
    assert "misses peaking and tail headroom at slow_hot_low_r." in text and "at slow_cold" not in text.split("far temperature")[-1]


def test_mismatch_table_fails_on_a_missing_figure_or_run(document, tmp_path):
    folder = run_folder(tmp_path / "trimmed", {}, skip=("fast_hot", 12))
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 1
    folder = run_folder(tmp_path / "short", {}, count=29)
    assert mismatch_table.main([str(folder), "--command", "make mismatch", "--document", str(document)]) == 1
    assert mismatch_table.main([str(tmp_path / "absent"), "--command", "x", "--document", str(document)]) == 1
    assert "old" in document.read_text().split(".. begin mismatch")[1]


# Rounding report

def sweep_folder(folder, found, half_step=0.5, drop=None):
    gains = 2.0 + 0.02 * np.arange(32) + 0.0004 * np.arange(32) ** 2
    target = gains[17] + 0.55 * (gains[18] - gains[17])
    rows = ["code,half,gain"] + [f"{code},0,{gain:.6f}" for code, gain in enumerate(gains) if code != drop]
    rows.append(f"{found},1,{gains[found] + half_step * (gains[found + 1] - gains[found]):.6f}")
    rows += ["threshold,,0.209900", "step,,0.100000", f"target,,{target:.6f}"]
    (folder / "rounding.csv").write_text("\n".join(rows) + "\n")
    trials = [(16, 0.19, 0.21, 1), (24, 0.23, 0.21, 0), (20, 0.22, 0.21, 0), (18, 0.215, 0.21, 0), (17, 0.205, 0.21, 1)]
    (folder / "decisions.csv").write_text("trial,sampled,threshold,kept\n" + "".join(f"{a},{b},{c},{d}\n" for a, b, c, d in trials))
    return folder


def run_report(folder, document):
    return rounding_report.main([str(folder), "--command", "make rounding-sweep", "--document", str(document),
                                 "--plot", str(folder / "sweep.png")])


def test_rounding_report_of_the_right_code(document, tmp_path):
    assert run_report(sweep_folder(tmp_path, 17), document) == 0
    text = document.read_text()
    assert "Code 17 with half on is the nearest value" in text and "follows the sign" in text
    assert (tmp_path / "sweep.png").stat().st_size < 20000


def test_rounding_report_of_a_code_one_low(document, tmp_path):
    assert run_report(sweep_folder(tmp_path, 16), document) == 1
    assert "between codes 17 and 18" in document.read_text()


def test_rounding_report_fails_on_a_missing_code(document, tmp_path):
    assert run_report(sweep_folder(tmp_path, 17, drop=5), document) == 1
    assert "old" in document.read_text().split(".. begin rounding")[1]


def test_rounding_report_names_a_decision_against_the_input(document, tmp_path):
    folder = sweep_folder(tmp_path, 17)
    decisions = (folder / "decisions.csv").read_text().replace("17,0.205,0.21,1", "17,0.212,0.21,1")
    (folder / "decisions.csv").write_text(decisions)
    assert run_report(folder, document) == 0
    assert "code 17 was kept although xp - xn was 2.00 mV above refp - refn" in document.read_text()


# Input CM report

def cm_folder(folder, tails):
    """Command logs of two corners, each with the input CM at vref -50, 0 and +50 mV."""
    for corner, corner_tails in tails.items():
        run = folder / corner
        run.mkdir(parents=True)
        lines = ["running calibrate", "found_code = 14"]
        for offset, tail in zip((-50, 0, 50), corner_tails):
            name = f"cm_{'m' if offset < 0 else 'p' if offset > 0 else ''}{abs(offset)}"
            lines += [f"input CM at vref {offset:+d} mV", f"{name}_offset_mv = {offset}", f"{name}_gain_db = 14.1",
                      f"{name}_bw_ghz = 1.45", f"{name}_peaking_db = 1.2", f"{name}_tail_vds_mv = {tail}",
                      f"{name}_thd_dbc = -33.0", f"{name}_h2_dbc = -60.0", f"{name}_h3_dbc = -33.2"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_input_cm_report_gives_the_range_that_holds(tmp_path, capsys):
    folder = cm_folder(tmp_path / "input_cm", {"slow_cold": (152.0, 204.0, 255.0), "slow_cold_low_r": (141.0, 196.0, 250.0)})
    assert input_cm_report.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "At slow_cold gain, tail headroom and THD hold from vref -50 mV to vref +50 mV." in printed
    assert "At slow_cold_low_r gain, tail headroom and THD hold from vref to vref +50 mV." in printed
    assert "     - tail headroom" in printed


def test_input_cm_report_fails_on_a_missing_figure(tmp_path):
    folder = cm_folder(tmp_path / "input_cm", {"slow_cold": (152.0, 204.0, 255.0)})
    log = folder / "slow_cold" / "command.log"
    log.write_text(log.read_text().replace("cm_p50_thd_dbc = -33.0\n", ""))
    assert input_cm_report.main([str(folder)]) == 1
    assert input_cm_report.main([str(tmp_path / "absent")]) == 1
