"""Figure tables from run folders"""

import pytest

from hunpeak.table import TableError, bench_table, main, read_figures


def write_run(folder, text, post=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)


# Reading one run

def test_figures_of_echo_and_measure_lines(tmp_path):
    write_run(tmp_path / "tt", "Doing analysis at TEMP = 27\n"
              "bw_hz               =  1.597946e+09 at=  2.0e+09\n"
              "gain_db = 14.012\n"
              "decision 3: D 250 mV, cmp high\n"
              "offset_mv = -2.5e-1\n")
    figures = read_figures(tmp_path / "tt")
    assert figures == {"bw_hz": 1.597946e9, "gain_db": 14.012, "offset_mv": -0.25}


def test_last_value_under_a_name_stands(tmp_path):
    write_run(tmp_path / "tt", "gain_db = 1.0\ngain_db = 2.0\n")
    assert read_figures(tmp_path / "tt") == {"gain_db": 2.0}


def test_post_script_figures_follow_the_deck(tmp_path):
    write_run(tmp_path / "tt", "load_l_nh = 16.4\n", post="zin_l_nh = 14.97\nzin_q = 0.0895\n")
    assert read_figures(tmp_path / "tt") == {"load_l_nh": 16.4, "zin_l_nh": 14.97, "zin_q": 0.0895}


def test_command_bench_figures(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    (folder / "command.log").write_text("running calibrate\nfound_code = 15\nlowest tail sink: xstage2.xtaila\ntail_vds_mv = 158.6\n")
    assert read_figures(folder) == {"found_code": 15.0, "tail_vds_mv": 158.6}


def test_garbled_values_are_not_figures(tmp_path):
    write_run(tmp_path / "tt", "gain_db = abc\nbw = 1.2.3\n= 4\n")
    with pytest.raises(TableError, match="no figure"):
        read_figures(tmp_path / "tt")


def test_missing_run_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="no run.log"):
        read_figures(tmp_path / "tt")


# Whole tables

def test_columns_follow_the_corner_order(tmp_path):
    write_run(tmp_path / "stage" / "slow", "gain_db = 12.5\ntail_vds_mv = 114\n")
    write_run(tmp_path / "stage" / "fast", "gain_db = 14.7\n")
    rows, missing = bench_table(tmp_path / "stage", ["fast", "slow"])
    assert missing == []
    assert rows == [("gain_db", [14.7, 12.5]), ("tail_vds_mv", [None, 114.0])]


def test_omitted_figures_are_left_out(tmp_path):
    write_run(tmp_path / "dac" / "tt", "gain_c0 = 5.4\ngain_c1 = 5.5\nmonotonic = 1\n")
    rows, _ = bench_table(tmp_path / "dac", ["tt"], omit=["gain_c*"])
    assert rows == [("monotonic", [1.0])]


def test_table_prints_and_passes(tmp_path, capsys):
    write_run(tmp_path / "bias" / "cold", "i_ref_ua = 8.16127\n")
    write_run(tmp_path / "bias" / "hot", "i_ref_ua = 14.8835\n")
    assert main([str(tmp_path / "bias"), "--corners", "cold,hot"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["bias", "cold", "hot"]
    assert out[3].split() == ["i_ref_ua", "8.161", "14.88"]
    assert out[0] == out[2] == out[4]


def test_missing_corner_fails_and_shows_none(tmp_path, capsys):
    write_run(tmp_path / "bias" / "cold", "i_ref_ua = 8.16\n")
    assert main([str(tmp_path / "bias"), "--corners", "cold,hot"]) == 1
    captured = capsys.readouterr()
    assert "none" in captured.out
    assert "hot" in captured.err


def test_no_bench_fails(tmp_path):
    assert main([str(tmp_path / "absent"), "--corners", "tt"]) == 1
