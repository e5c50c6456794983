import subprocess
from pathlib import Path

import pytest

from edges import MeasurementError
from spicerun import band_sources, figures


def test_figures_read_named_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nfb_ratio = 32.000\nduty_pct = 4.95e1\nnoise line = here\n")
    assert figures(log, ["fb_ratio", "duty_pct"]) == {"fb_ratio": 32.0, "duty_pct": 49.5}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fb_ratio = 32\n")
    with pytest.raises(MeasurementError):
        figures(log, ["fb_ratio", "duty_pct"])


def test_garbled_figure_is_not_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fb_ratio = 3x2\n")
    with pytest.raises(MeasurementError):
        figures(log, ["fb_ratio"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures(tmp_path / "none.log", ["fb_ratio"])


def test_band_code_bits_in_order():
    lines = band_sources(5, 1.2)
    levels = [float(line.split()[-1]) for line in lines]
    assert levels == [1.2, 0.0, 1.2, 0.0]
    assert [float(line.split()[-1]) for line in band_sources(10, 1.2)] == [0.0, 1.2, 0.0, 1.2]


def test_band_code_out_of_range():
    with pytest.raises(ValueError):
        band_sources(16, 1.2)


CORNER_SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "corner.sh"


def corner_header(corner, folder):
    result = subprocess.run([str(CORNER_SCRIPT), corner, str(folder), "cat", "header.spice"], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_corner_script_writes_a_crossing(tmp_path):
    code, header = corner_header("ff_hot_low", tmp_path / "run")
    assert code == 0
    assert "mos_ff" in header and "res_bcs" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header


def test_corner_script_keeps_transistors_and_passives_apart(tmp_path):
    code, header = corner_header("ss_hot_fast_passives", tmp_path / "run")
    assert code == 0
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header


def test_corner_script_refuses_an_unknown_kit_corner(tmp_path):
    assert corner_header("nokit:typ:27:1.2", tmp_path / "a")[0] == 2
    assert corner_header("hot", tmp_path / "b")[0] == 2
