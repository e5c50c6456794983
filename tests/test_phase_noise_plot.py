import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/plots/phase_noise.py"
CASE = ROOT / "tests/cases/characterisation_tt.json"
GARBLED = ROOT / "tests/cases/characterisation_garbled.json"
CORNERS = ("tt", "ss_hot", "ff_cold")


def plot_module():
    spec = importlib.util.spec_from_file_location("phase_noise_plot", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        shutil.copy(CASE, tmp_path / corner / "characterisation.json")
    return tmp_path


def run(folder):
    """The script on a folder, which must fail before it draws doc/phase_noise.png."""
    output = ROOT / "doc/phase_noise.png"
    before = output.stat().st_mtime_ns if output.exists() else None
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=300)
    after = output.stat().st_mtime_ns if output.exists() else None
    assert before == after
    return result


def test_draws_three_small_panels(bench, tmp_path):
    module = plot_module()
    offsets = np.geomspace(1e4, 1e8, 300)
    corners = [(corner, module.estimate(bench / corner / "characterisation.json", offsets)) for corner in CORNERS]
    code, vctrl, spectra, figures = corners[0][1]
    assert code == 6
    assert vctrl == pytest.approx(0.4941, abs=1e-4)
    assert set(spectra) == {"reference", "pump", "filter", "vco", "divider", "total"}
    assert figures["jitter_rms_ps"] == pytest.approx(0.1689, abs=1e-4)

    output = tmp_path / "phase_noise.png"
    module.draw(corners, offsets, output, bench)
    image = Image.open(output)
    assert image.width <= 900 and image.height <= 400
    assert output.stat().st_size < 100_000
    assert image.text["Description"] == f"generated from {bench}"


def test_missing_corner_fails(bench):
    shutil.rmtree(bench / "ss_hot")
    result = run(bench)
    assert result.returncode != 0
    assert "ss_hot" in result.stderr and "missing" in result.stderr


def test_garbled_characterisation_fails(bench):
    shutil.copy(GARBLED, bench / "ff_cold" / "characterisation.json")
    result = run(bench)
    assert result.returncode != 0
    assert "ff_cold" in result.stderr and "garbled" in result.stderr


def test_truncated_characterisation_fails(bench):
    path = bench / "tt" / "characterisation.json"
    path.write_text(CASE.read_text()[:5000])
    result = run(bench)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_characterisation_without_noise_fails(bench):
    path = bench / "ss_hot" / "characterisation.json"
    record = json.loads(CASE.read_text())
    record["noise"] = None
    path.write_text(json.dumps(record))
    result = run(bench)
    assert result.returncode != 0
    assert "ss_hot" in result.stderr and "no noise" in result.stderr


def test_usage_without_a_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "Usage" in result.stderr
