"""Known answers for the figures of the logic testbenches and the flow"""

import json

import pytest

from bench import logic
from flow import figures

SLOW = "corner slow setup_slack_ns = 12.9466\ncorner slow hold_slack_ns = 0.7833\n"
FAST = "corner fast setup_slack_ns = 14.1527\ncorner fast hold_slack_ns = 0.1154\n"


# Testbench output

def test_count_is_read_once():
    text = "read 64 targets\nchecks = 18355\nfailures = 7\n"
    assert logic.read_figure(text, "failures") == 7
    assert logic.read_figure(text, "checks") == 18355


@pytest.mark.parametrize("text", ["checks = 12\n", "failures = x\n", "failures = -1\n",
                                  "failures = 2\nfailures = 0\n", "Failures = 0\n", ""])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_figure(text, "failures")


# Flow reports

@pytest.fixture
def reports(tmp_path):
    def write(slow=SLOW, fast=FAST, route={"detailedroute__route__drc_errors": 0}):
        paths = []
        for name, text in (("slow", slow), ("fast", fast)):
            path = tmp_path / f"timing_{name}.log"
            path.write_text("report_checks output\n" + text)
            paths.append(str(path))
        route_path = tmp_path / "5_2_route.json"
        route_path.write_text(route if isinstance(route, str) else json.dumps(route))
        return paths, str(route_path)
    return write


def test_worst_of_both_corners_in_either_order(reports, capsys):
    paths, route = reports()
    for order in (paths, paths[::-1]):
        assert figures.main([*order, "--route", route]) == 0
        printed = capsys.readouterr().out
        assert "setup_slack_ns = 12.9466" in printed
        assert "hold_slack_ns = 0.1154" in printed
        assert "route_violations = 0" in printed


def test_negative_slack_and_violations_are_reported(reports, capsys):
    paths, route = reports(slow=SLOW.replace("0.7833", "-0.0421"),
                           route={"detailedroute__route__drc_errors": 3})
    assert figures.main([*paths, "--route", route]) == 0
    printed = capsys.readouterr().out
    assert "hold_slack_ns = -0.0421" in printed and "route_violations = 3" in printed


@pytest.mark.parametrize("change", [
    {"fast": ""},
    {"fast": FAST.replace("0.1154", "nan")},
    {"fast": FAST.replace("0.1154", "INF")},
    {"fast": FAST.replace("0.1154", "1e+30")},
    {"fast": FAST + FAST},
    {"fast": SLOW},
    {"fast": FAST.replace("corner fast hold", "corner slow hold")},
    {"route": "{not json"},
    {"route": {"detailedroute__route__drc_errors__iter:0": 15}},
    {"route": {"detailedroute__route__drc_errors": "0"}},
])
def test_missing_or_garbled_report_fails(reports, change):
    paths, route = reports(**change)
    assert figures.main([*paths, "--route", route]) == 1


def test_missing_files_fail(reports, tmp_path):
    paths, route = reports()
    assert figures.main([paths[0], "--route", route]) == 1
    assert figures.main([*paths, "--route", str(tmp_path / "absent.json")]) == 1
    assert figures.main([paths[0], str(tmp_path / "absent.log"), "--route", route]) == 1


def test_bench_without_its_sources_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_failed_simulator_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run(["sh", "-c", "echo failures = 0; exit 3"], tmp_path / "run.log", 1)
