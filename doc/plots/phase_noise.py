#!/usr/bin/env python3
"""Draws doc/phase_noise.png from the loop bench's runs.

Usage: python3 doc/plots/phase_noise.py BENCH_FOLDER
BENCH_FOLDER holds one folder a corner (tt, ss_hot, ff_cold), each with the
bench's characterisation.json. Every corner must be there. The curves are the
phase-domain model's estimates at the band and vctrl of the jitter row.
"""

import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.noise import BAND_HIGH_HZ, BAND_LOW_HZ, phase_noise_dbc  # noqa: E402
from model.parameters import characterisation  # noqa: E402
from model.summary import JITTER_TARGET_HZ, jitter_point, noise_figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CURVES = (
    ("vco", "oscillator", "tab:blue"),
    ("pump", "pump", "tab:orange"),
    ("filter", "filter resistors", "tab:green"),
    ("divider", "dividers and buffers", "tab:purple"),
    ("reference", "reference", "tab:brown"),
)
OUTPUT = Path(__file__).resolve().parents[1] / "phase_noise.png"
MAX_BYTES = 100_000


def estimate(path, offsets):
    """L(f) by source, jitter row and its band and vctrl for one corner's characterisation."""
    if not path.is_file():
        sys.exit(f"{path}: missing")
    try:
        parameters, tuning = characterisation(json.loads(path.read_text()))
        code, vctrl, kvco = jitter_point(parameters, tuning)
        spectra = phase_noise_dbc(parameters, kvco, offsets, JITTER_TARGET_HZ)
        figures = noise_figures(parameters, tuning)
    except ValueError as error:
        sys.exit(f"{path}: garbled ({error})")
    return code, vctrl, spectra, figures


def draw(corners, offsets, output, folder):
    """corners is a list of (name, estimate) in panel order, from the bench folder."""
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.8 * len(corners) + 0.6, 4.0), dpi=100, squeeze=False)
    for axis, (name, (code, vctrl, spectra, figures)) in zip(axes[0], corners):
        for source, label, colour in CURVES:
            share = figures[f"jitter_share_{source}_pct"]
            axis.semilogx(offsets, spectra[source], color=colour, linewidth=1.0, label=f"{label} ({share:.0f} %)")
        axis.semilogx(offsets, spectra["total"], color="black", linewidth=1.6, label="total")
        axis.set_title(f"{name}, band {code}, vctrl {vctrl:.3f} V\n{figures['jitter_rms_ps']:.3f} ps rms, 10 kHz to 100 MHz", fontsize=8)
        axis.set_xlim(offsets[0], offsets[-1])
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6, loc="upper left")
    # headroom above the peak for the legend
    top = 10 * np.ceil((max(np.max(values[2]["total"]) for _, values in corners) + 25) / 10)
    axes[0, 0].set_ylim(top - 80, top)
    axes[0, 0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    figure.suptitle("Output phase noise at 6.4 GHz by source, phase-domain model (bench loop)\n"
                    "estimates from .noise and simulated sensitivities", fontsize=9)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # a 256-colour palette, because the antialiased curves take the RGBA file over 100 kB
    info = PngInfo()
    info.add_text("Software", "doc/plots/phase_noise.py")
    info.add_text("Description", f"generated from {folder}")
    Image.open(buffer).convert("RGB").quantize(256).save(output, pnginfo=info, optimize=True)
    size = Path(output).stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"{output}: {size} bytes, over {MAX_BYTES}")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    offsets = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, 300)
    corners = [(corner, estimate(folder / corner / "characterisation.json", offsets)) for corner in CORNERS]
    draw(corners, offsets, OUTPUT, folder)
    print(OUTPUT)


if __name__ == "__main__":
    main()
