#!/usr/bin/env python3
"""Tank resonance of vco_core with the coil and the bank, schematic against extracted layout.

Usage: benches/corner.sh CORNER build/sim/core_shift_CORNER python3 benches/core_shift.py
after `signoff extract signoff/vco_core.toml` has written build/extracted/vco_core.spice.
"""

import re
import sys

from edges import MeasurementError
from spicerun import ROOT, Corner, figures, main_guard

EXTRACTED = ROOT / "build/extracted/vco_core.spice"
BANDS = (0, 15)
START_HZ, STOP_HZ, POINTS = 4e9, 9e9, 2001


def renamed(text, cell, new):
    """The one subcircuit cell of a netlist, renamed so that it can stand beside the schematic's."""
    if len(re.findall(rf"(?im)^\.subckt\s+{cell}\s", text)) != 1:
        raise MeasurementError(f"no single subcircuit {cell} in the extracted netlist")
    text = re.sub(rf"(?im)^(\.subckt\s+){cell}(\s)", rf"\g<1>{new}\2", text)
    return re.sub(rf"(?im)^(\.ends)[ \t]+{cell}[ \t]*$", r"\1", text)


def tank(name, cell, band, routes):
    """One core with its coil and bank, driven by 1 A across the tank."""
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(4))
    lines = [
        f"x{name}_core {name}_p {name}_n {name}_ct vctrl en vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 {cell}",
        f"x{name}_bank {name}_p {name}_n {bits} vdd 0 cap_bank",
        f"x{name}_coil {name}_p {name}_n {name}_ct 0 coil",
        f"x{name}_loadp {name}_p 0 cap_cmim w=4.08u l=4.08u",
        f"x{name}_loadn {name}_n 0 cap_cmim w=4.08u l=4.08u",
        f"i{name} {name}_n {name}_p dc 0 ac 1",
    ]
    if routes:
        lines += [f"x{name}_routep {name}_p 0 cap_cmim w=4.47e-6 l=4.47e-6",
                  f"x{name}_routen {name}_n 0 cap_cmim w=4.47e-6 l=4.47e-6"]
    return lines


def resonance_control(names):
    """AC sweep and the frequency where each tank's admittance turns from inductive to capacitive."""
    control = [f"ac lin {POINTS} {START_HZ:g} {STOP_HZ:g}"]
    for name in names:
        control += [f"let b_{name} = imag(1 / (v({name}_p) - v({name}_n)))",
                    f"meas ac f_{name} when b_{name} = 0 rise=1",
                    f'echo "f_{name} = $&f_{name}"']
    return control


def shift_pct(layout_hz, schematic_hz):
    return 100 * (layout_hz / schematic_hz - 1)


def measure(corner):
    if not EXTRACTED.is_file():
        raise MeasurementError(f"{EXTRACTED} is missing; run signoff extract signoff/vco_core.toml")
    layout = corner.folder / "vco_core_layout.spice"
    layout.write_text(renamed(EXTRACTED.read_text(), "vco_core", "vco_core_layout"))

    # the start-up bias of the core bench, with the pair held on
    body = [f".include {layout}",
            "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vdeg vbdeg 0 {vdd-0.1}", "vcontrol vctrl 0 0.58",
            "vbv1 vbv1 0 {vdd*2/6}", "vbv2 vbv2 0 {vdd*3/6}", "vbv3 vbv3 0 {vdd*4/6}",
            "vbv4 vbv4 0 {vdd*5/6}", "vbv5 vbv5 0 {vdd}"]
    names = []
    for band in BANDS:
        for routes in (False, True):
            for view, cell in (("sch", "vco_core"), ("lay", "vco_core_layout")):
                name = f"{view}{band}{'r' if routes else ''}"
                body += tank(name, cell, band, routes)
                names.append(name)

    log = corner.run("core_shift", corner.deck("core tank resonance, schematic against layout", body,
                                               resonance_control(names), includes=("spice/coil.spice",),
                                               options=()))
    found = figures(log, [f"f_{name}" for name in names])
    for band in BANDS:
        for suffix, label in (("", ""), ("r", "_routes")):
            schematic, drawn = found[f"f_sch{band}{suffix}"], found[f"f_lay{band}{suffix}"]
            print(f"band{band}{label}_schematic_ghz = {schematic / 1e9:.4f}")
            print(f"band{band}{label}_layout_ghz = {drawn / 1e9:.4f}")
            print(f"band{band}{label}_shift_pct = {shift_pct(drawn, schematic):.2f}")


def main():
    measure(Corner("core_shift"))


if __name__ == "__main__":
    main_guard("core_shift", main)
