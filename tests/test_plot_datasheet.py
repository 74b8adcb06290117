"""Readers of the datasheet plots"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from doc import plot_datasheet
from doc.plot_datasheet import COMPRESSION_HEADER, THD_HEADER, PlotInputError, read_load, read_sweep
from hunpeak.raw import RawFileError

CASES = Path(__file__).parent / "cases"
THD_TEXT = "corner,output_mvppd,thd_dbc\ntt,300,-45.5\ntt,100,-60.25\nfast_hot,100,-62\nfast_hot,300,-50\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Model sweeps

def test_sweep_is_read_by_corner_and_sorted(tmp_path):
    sweeps = read_sweep(write(tmp_path, "thd_sweep.csv", THD_TEXT), THD_HEADER)
    assert list(sweeps) == ["tt", "fast_hot"]
    assert sweeps["tt"].tolist() == [[100.0, -60.25], [300.0, -45.5]]
    assert sweeps["fast_hot"][:, 1].tolist() == [-62.0, -50.0]


def test_compression_sweep_keeps_every_column(tmp_path):
    text = "corner,input_mvppd,output_mvppd,gain_db\nss,20,100,14\nss,10,50,14\n"
    sweeps = read_sweep(write(tmp_path, "compression.csv", text), COMPRESSION_HEADER)
    assert sweeps["ss"].tolist() == [[10.0, 50.0, 14.0], [20.0, 100.0, 14.0]]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("corner,output_mvppd\ntt,100\ntt,200\n", "header"),
    ("corner,thd_dbc,output_mvppd\ntt,-60,100\ntt,-50,200\n", "header"),
    ("corner,output_mvppd,thd_dbc\n", "no points"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,200\n", "line 3 has 2 fields"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,200,low\n", "not a number"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,200,nan\n", "not finite"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,-200,-50\n", "not positive"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\n,200,-50\n", "names no corner"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,200,-50\nff,100,-70\n", "corner ff has one point"),
    ("corner,output_mvppd,thd_dbc\ntt,100,-60\ntt,100,-50\n", "repeats a level"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    with pytest.raises(PlotInputError, match=message):
        read_sweep(write(tmp_path, "thd_sweep.csv", text), THD_HEADER)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(PlotInputError, match="no such sweep"):
        read_sweep(tmp_path / "thd_sweep.csv", THD_HEADER)


# Run outputs

def test_load_reader_gives_a_known_inductance(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / "spec" / "load" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "load_rlc.cir", folder / "load_rlc.cir")
    subprocess.run(["ngspice", "-b", "load_rlc.cir"], cwd=folder, check=True, capture_output=True,
                   env=os.environ | {"SPICE_NO_DATASEG_CHECK": "1"})
    load = read_load(tmp_path, "tt")
    assert load["inductance"] == pytest.approx(20e-9, rel=1e-3)
    assert load["quality"] == pytest.approx(2 * np.pi * 500e6 * 20e-9 / 100, rel=1e-3)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_load(tmp_path, "tt")
    folder = tmp_path / "spec" / "load" / "tt"
    folder.mkdir(parents=True)
    (folder / "load.raw").write_bytes(b"Title: garbled\nNo. Variables: x\n\x00\x01")
    with pytest.raises(RawFileError):
        read_load(tmp_path, "tt")


def test_log_without_found_code_fails(tmp_path):
    with pytest.raises(PlotInputError, match="no such log"):
        plot_datasheet.found_code(tmp_path)
    write(tmp_path, "command.log", "running calibrate\ngain_db = 14.2\n")
    with pytest.raises(PlotInputError, match="no found_code"):
        plot_datasheet.found_code(tmp_path)
    write(tmp_path, "command.log", "found_code = 17\nfound_code = 16\n")
    with pytest.raises(PlotInputError, match="more than one"):
        plot_datasheet.found_code(tmp_path)
    write(tmp_path, "command.log", "running calibrate\nfound_code = 17\n")
    assert plot_datasheet.found_code(tmp_path) == 17


# Whole script

def test_asked_plot_with_a_missing_input_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "images"
    assert plot_datasheet.main([str(tmp_path / "run"), "--model-sweeps", str(tmp_path), "--out", str(out)]) == 1
    assert "frozen_ac.raw" in capsys.readouterr().err
    assert not out.exists()


def test_model_plot_alone_is_drawn_small(tmp_path):
    write(tmp_path, "thd_sweep.csv", THD_TEXT)
    out = tmp_path / "images"
    assert plot_datasheet.main(["--only", "thd", "--model-sweeps", str(tmp_path), "--out", str(out)]) == 0
    image = out / "model_thd.png"
    assert image.stat().st_size < plot_datasheet.LARGEST_KB * 1024
    assert list(out.iterdir()) == [image]


def test_unknown_plot_is_refused():
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--only", "bode"])
