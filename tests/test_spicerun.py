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
