import subprocess
import sys
from pathlib import Path

import pytest

from edges import MeasurementError
from spicerun import band_sources, figures, run_cost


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


@pytest.fixture
def corner(tmp_path, monkeypatch):
    from spicerun import Corner

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return Corner("test")


def test_side_by_side_gives_each_job_its_folder(corner):
    def job(value):
        def run(worker):
            worker.runs += value
            (worker.folder / "out.txt").write_text(str(value))
            return worker.folder
        return run

    results = corner.side_by_side({"first": job(1), "second": job(2)})
    assert results["first"] == corner.folder / "first" and results["second"] == corner.folder / "second"
    assert (results["first"] / ".spiceinit").is_file()
    assert (results["second"] / "out.txt").read_text() == "2"
    assert corner.runs == 3


def test_side_by_side_keeps_to_its_worker_count(corner):
    import threading

    lock = threading.Lock()
    running, most = [0], [0]
    gate = threading.Barrier(2)

    def job(worker):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        gate.wait(timeout=30)
        with lock:
            running[0] -= 1

    corner.side_by_side({f"job{index}": job for index in range(4)}, workers=2)
    assert most[0] == 2


def test_side_by_side_raises_after_every_job_ends(corner):
    finished = []

    def failing(worker):
        raise MeasurementError("no oscillation")

    def passing(worker):
        finished.append(worker.folder.name)
        return 1

    with pytest.raises(MeasurementError):
        corner.side_by_side({"bad": failing, "good": passing, "later": passing}, workers=1)
    assert sorted(finished) == ["good", "later"]


def test_run_cost_counts_a_finished_child():
    wall_before, processor_before = run_cost()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    wall_after, processor_after = run_cost()
    assert wall_after > wall_before >= 0
    assert processor_after - processor_before > 0.01
