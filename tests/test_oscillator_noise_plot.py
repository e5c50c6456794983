import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/plots/oscillator_noise.py"
CASE = ROOT / "tests/cases/oscillator_noise_tt.json"
CORNERS = ("tt", "ss_hot", "ff_cold")


def plot_module():
    spec = importlib.util.spec_from_file_location("oscillator_noise_plot", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        shutil.copy(CASE, tmp_path / corner / "oscillator_noise.json")
    return tmp_path


def run(folder):
    """The script on a folder, which must fail before it draws doc/oscillator_noise.png."""
    output = ROOT / "doc/oscillator_noise.png"
    before = output.stat().st_mtime_ns if output.exists() else None
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=300)
    after = output.stat().st_mtime_ns if output.exists() else None
    assert before == after
    return result


def test_reads_the_bench_table(bench):
    code, vctrl, offsets, levels = plot_module().load(bench / "tt" / "oscillator_noise.json")
    record = json.loads(CASE.read_text())
    assert code == record["code"] and vctrl == record["vctrl_v"]
    assert offsets[0] <= 1e4 and offsets[-1] >= 1e8
    assert levels["total"] == record["dbc"]["total"]


def test_draws_three_small_panels(bench, tmp_path):
    module = plot_module()
    corners = [(corner, module.load(bench / corner / "oscillator_noise.json")) for corner in CORNERS]
    output = tmp_path / "oscillator_noise.png"
    module.draw(corners, output, bench)
    image = Image.open(output)
    assert image.width <= 900 and image.height <= 450
    assert output.stat().st_size < 100_000
    assert image.text["Description"] == f"generated from {bench}"


def test_at_1mhz_picks_the_nearest_offset():
    module = plot_module()
    assert module.at_1mhz([1e5, 0.99e6, 1e7], [-90.0, -110.0, -130.0]) == -110.0
    assert module.at_1mhz([1e7, 1.01e6, 1e5], [-130.0, -111.0, -90.0]) == -111.0


def test_missing_corner_fails(bench):
    shutil.rmtree(bench / "ff_cold")
    result = run(bench)
    assert result.returncode != 0
    assert "ff_cold" in result.stderr and "missing" in result.stderr


@pytest.mark.parametrize("change", [
    lambda record: record["dbc"].pop("ladder"),
    lambda record: record["dbc"]["total"].pop(),
    lambda record: record.update(offset_hz=record["offset_hz"][::-1]),
    lambda record: record.update(offset_hz=record["offset_hz"][:-3]),
    lambda record: record.update(code="seven"),
])
def test_garbled_table_fails(bench, change):
    record = json.loads(CASE.read_text())
    change(record)
    (bench / "ss_hot" / "oscillator_noise.json").write_text(json.dumps(record))
    result = run(bench)
    assert result.returncode != 0
    assert "ss_hot" in result.stderr and "garbled" in result.stderr


def test_truncated_table_fails(bench):
    (bench / "tt" / "oscillator_noise.json").write_text(CASE.read_text()[:300])
    result = run(bench)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_usage_without_a_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "Usage" in result.stderr
