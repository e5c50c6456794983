#!/usr/bin/env python3
"""Draws doc/oscillator_noise.png from the vco bench's runs.

Usage: python3 doc/plots/oscillator_noise.py BENCH_FOLDER
BENCH_FOLDER holds one folder a corner (tt, ss_hot, ff_cold), each with the
oscillator_noise.json that the vco bench writes. Every corner must be there.
The curves are the free-running oscillator's phase noise by source, as the
bench estimated it at its lock point; nothing is recomputed here.
"""

import io
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image
from PIL.PngImagePlugin import PngInfo

CORNERS = ("tt", "ss_hot", "ff_cold")
CURVES = (
    ("pair", "pair M1/M2", "tab:blue", "-"),
    ("pair_flicker", "pair, flicker", "tab:blue", "--"),
    ("degeneration", "M3/M4", "tab:orange", "-"),
    ("degeneration_flicker", "M3/M4, flicker", "tab:orange", "--"),
    ("coil", "coil", "tab:green", "-"),
    ("ladder", "slice bias ladder", "tab:red", "-"),
    ("slice_gates", "slice gate resistors", "tab:purple", "-"),
    ("degeneration_gates", "M3/M4 gate resistors", "tab:brown", "-"),
    ("header", "header", "tab:pink", "-"),
    ("bias_currents", "bias currents", "tab:gray", "-"),
)
LOW_HZ, HIGH_HZ = 1e4, 1e8
OUTPUT = Path(__file__).resolve().parents[1] / "oscillator_noise.png"
MAX_BYTES = 100_000


def load(path):
    """Offsets and L(f) by source of one corner, checked."""
    if not path.is_file():
        sys.exit(f"{path}: missing")
    try:
        record = json.loads(path.read_text())
        offsets = [float(value) for value in record["offset_hz"]]
        levels = {name: [float(value) for value in record["dbc"][name]] for name, *_ in CURVES + (("total",),)}
        code, vctrl = int(record["code"]), float(record["vctrl_v"])
    except (ValueError, KeyError, TypeError) as error:
        sys.exit(f"{path}: garbled ({error!r})")
    if len(offsets) < 2 or any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        sys.exit(f"{path}: garbled (offsets do not rise)")
    if offsets[0] > LOW_HZ or offsets[-1] < HIGH_HZ:
        sys.exit(f"{path}: garbled (offsets do not cover 10 kHz to 100 MHz)")
    for name, values in levels.items():
        if len(values) != len(offsets) or not all(math.isfinite(value) for value in values):
            sys.exit(f"{path}: garbled ({name} is not one finite level an offset)")
    return code, vctrl, offsets, levels


def at_1mhz(offsets, values):
    index = min(range(len(offsets)), key=lambda position: abs(math.log(offsets[position] / 1e6)))
    return values[index]


def draw(corners, output, folder):
    """corners is a list of (name, loaded) in panel order."""
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.8 * len(corners) + 0.6, 4.2), dpi=100, squeeze=False)
    for axis, (name, (code, vctrl, offsets, levels)) in zip(axes[0], corners):
        for source, label, colour, style in CURVES:
            axis.semilogx(offsets, levels[source], color=colour, linestyle=style, linewidth=1.0, label=label)
        axis.semilogx(offsets, levels["total"], color="black", linewidth=1.6, label="total")
        axis.set_title(f"{name}, band {code}, vctrl {vctrl:.3f} V\n{at_1mhz(offsets, levels['total']):.1f} dBc/Hz at 1 MHz",
                       fontsize=8)
        axis.set_xlim(LOW_HZ, HIGH_HZ)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    top = 10 * math.ceil((max(max(loaded[3]["total"]) for _, loaded in corners) + 5) / 10)
    axes[0, 0].set_ylim(top - 110, top)
    axes[0, 0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    axes[0, 0].legend(fontsize=5.5, loc="lower left", ncol=2)
    figure.suptitle("Free-running oscillator phase noise by source at the lock point (bench vco)\n"
                    "estimate from the impulse sensitivity, .noise and simulated sensitivities", fontsize=9)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    info = PngInfo()
    info.add_text("Software", "doc/plots/oscillator_noise.py")
    info.add_text("Description", f"generated from {folder}")
    Image.open(buffer).convert("RGB").quantize(256).save(output, pnginfo=info, optimize=True)
    size = Path(output).stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"{output}: {size} bytes, over {MAX_BYTES}")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    corners = [(corner, load(folder / corner / "oscillator_noise.json")) for corner in CORNERS]
    draw(corners, OUTPUT, folder)
    print(OUTPUT)


if __name__ == "__main__":
    main()
