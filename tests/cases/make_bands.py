#!/usr/bin/env python3
"""Writes bands.csv, the tuning table of the logic bench.

The table is generated, not measured, and carries no comment line because
the tuning reader takes only the header and the rows. It has 16 bands whose frequency at vmid
(0.58 V) falls in equal ratios of 0.8 % from 6.75 GHz at code 0 to 5.99 GHz at
code 15. Each band follows f = f_mid * (1 + a * tanh((v - 0.58 V) / 0.5 V)),
with a set for a slope at vmid of 360 MHz/V at 6.4 GHz scaled as f cubed, so
the mean slope over the pump window (0.35 to 0.75 V) is about 350 MHz/V at
6.4 GHz and the curve flattens towards the rails. Points run from 0 to 1.2 V
in steps of 0.05 V.
"""

import math
from pathlib import Path

TOP_HZ = 6.75e9
STEP = 0.008
CODES = 16
VMID = 0.58
WIDTH = 0.5
SLOPE_HZ_PER_V = 360e6
SLOPE_AT_HZ = 6.4e9
VOLTAGES = [round(0.05 * index, 2) for index in range(25)]


def frequency(code, vctrl):
    middle = TOP_HZ / (1 + STEP) ** code
    slope = SLOPE_HZ_PER_V * (middle / SLOPE_AT_HZ) ** 3
    return middle * (1 + slope * WIDTH / middle * math.tanh((vctrl - VMID) / WIDTH))


def main():
    path = Path(__file__).with_name("bands.csv")
    lines = ["code,vctrl_v,frequency_hz"]
    for code in range(CODES):
        for vctrl in VOLTAGES:
            lines.append(f"{code},{vctrl:.2f},{frequency(code, vctrl):.1f}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
