import math

import pytest

from edges import MeasurementError, crossings
from oscillator import Levels, band_schedule, coupled_nets, cycle_frequency, cycle_mean, find_band, settled, settling_nets

CELLS = """* cells
.subckt vco_core outp outn ct vctrl en vbdeg vbv1 vdd vss
XM1 outp outn sp vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
XM3 sp gp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XCF1 sp vss cap_cmim w=36.51e-6 l=36.51e-6 m=1
XCG1 outp gp cap_cmim w=2.83e-6 l=2.83e-6 m=1
XRG1 gp vbdeg vss rppd w=0.5u l=60u m=1 b=0
XCX outp outn cap_cmim w=8.10e-6 l=8.10e-6 m=1
XCVP1 outp vp1 cap_cmim w=8.00e-6 l=8.00e-6 m=1
XRVP1 vp1 vbv1 vss rppd w=0.5u l=60u m=1 b=0
XMVP1 vctrl vp1 vctrl vss sg13_lv_nmos w=6.4u l=0.3u ng=4 m=1 rfmode=1
XCVN1 outn vn1 cap_cmim w=8.00e-6 l=8.00e-6 m=1
XMVN1 vctrl vn1 vctrl vss sg13_lv_nmos w=6.4u l=0.3u ng=4 m=1 rfmode=1
XRA ladder vss vss rppd w=0.5u l=10u m=1 b=0
XRB ladder vbv1 vss rppd w=0.5u l=10u m=1 b=0
.ends
.subckt bias vco_en outp outn vbdeg vmid ib_cp vdd vss
XM1 vbdeg outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 vmid vss vss rppd w=0.5u l=10u m=1 b=0
XM2 ib_cp vmid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR2 only_resistors vss vss rppd w=0.5u l=10u m=1 b=0
XR3 only_resistors vdd vss rppd w=0.5u l=10u m=1 b=0
XC1 peak vss cap_cmim w=10u l=10u m=1
XM3 vdd outn peak vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt clk_buf in out vdd vss
XC1 in gate_n cap_cmim w=26u l=26u m=1
XR1 bias_n gate_n vss rppd w=0.5u l=4u m=1 b=0
XM1 out gate_n vss vss sg13_lv_nmos w=30u l=0.13u ng=12 m=1
.ends
"""


class Netlist:
    def __init__(self, path):
        self.netlist = path


@pytest.fixture
def corner(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return Netlist(path)


def test_coupled_nets_hang_on_the_tank_through_a_capacitor_and_a_resistor(corner):
    # vn1 has no bias resistor here, sp no resistor at all, and the tank ports are left out
    assert coupled_nets(corner, "vco_core", "xvco.xcore") == ["xvco.xcore.gp", "xvco.xcore.vp1"]


def test_settling_nets_leave_out_purely_resistive_nets(corner):
    names = settling_nets(corner)
    assert "xbias.only_resistors" not in names and "xvco.xcore.ladder" not in names
    assert {"vbdeg", "vmid", "xbias.peak", "xvco.xcore.sp", "xvco.xcore.vp1", "xbuf.gate_n"} <= set(names)
    assert "ib_cp" not in names and "outp" not in names


def test_missing_cell_fails(corner):
    with pytest.raises(MeasurementError):
        coupled_nets(corner, "cap_bank", "xvco.xbank")


def wave(frequency=6.4e9, offset=0.5, swing=0.3, stop=4e-9, step=1e-12):
    times = [index * step for index in range(int(stop / step))]
    return times, [offset + swing * math.sin(2 * math.pi * frequency * moment + 0.7) for moment in times]


def test_cycle_mean_and_frequency_of_a_known_wave():
    times, values = wave()
    rises = crossings(times, [value - 0.5 for value in values], 0.0, "rise")
    assert cycle_frequency(rises, 0.5e-9, 3.5e-9) == pytest.approx(6.4e9, rel=1e-5)
    assert cycle_mean(times, values, rises, 0.3e-9, 3.9e-9) == pytest.approx(0.5, abs=1e-5)
    with pytest.raises(MeasurementError):
        cycle_frequency(rises, 0.5e-9, 0.8e-9)


def test_settling_drift_is_judged_on_the_spread():
    assert settled([6.3440e9, 6.3442e9, 6.3443e9]) == 6.3443e9
    for readings in ([6.3440e9, 6.3446e9], [6.3446e9, 6.3440e9]):
        with pytest.raises(MeasurementError):
            settled(readings)
    with pytest.raises(MeasurementError):
        settled([6.34e9])


def test_band_schedule_steps_the_bits():
    lines, spans = band_schedule(1.2, [8, 7, 6], first=7e-9, dwell=5e-9)
    assert spans == [(0.0, 7e-9), (7e-9, 12e-9), (12e-9, 17e-9)]
    assert lines[0] == "vb0 b0 0 pwl(0.000000e+00 0 7.000000e-09 0 7.020000e-09 1.2 1.200000e-08 1.2 1.202000e-08 0)"
    assert lines[3] == "vb3 b3 0 pwl(0.000000e+00 1.2 7.000000e-09 1.2 7.020000e-09 0)"
    assert band_schedule(1.2, [5], first=7e-9)[0][1] == "vb1 b1 0 0.0"
    _, spans = band_schedule(1.2, [9, 10, 11], first=4e-9, dwell=lambda code: 5e-9 if code == 10 else 4e-9)
    assert [span for pair in spans for span in pair] == pytest.approx([0.0, 4e-9, 4e-9, 9e-9, 9e-9, 13e-9])
    with pytest.raises(ValueError):
        band_schedule(1.2, [16])


def test_levels_give_initial_conditions_below_either_instance():
    levels = Levels({"vbdeg": 0.73, "xbias.peak": 1.05}, 8, 0.567, 6.344e9, 0.62)
    assert levels.lines() == [".ic v(xosc.vbdeg)=0.73000 v(xosc.xbias.peak)=1.05000"]
    assert levels.lines("xpll") == [".ic v(xpll.vbdeg)=0.73000 v(xpll.xbias.peak)=1.05000"]
    assert Levels({}, 8, 0.567, 6.344e9, 0.62).lines() == []


def test_band_search_steps_towards_the_target(monkeypatch):
    import oscillator

    table = {code: 6.70e9 - 0.042e9 * code for code in range(16)}
    visited = []

    def fake_chain(corner, name, codes, vctrl, levels, **options):
        visited.append(list(codes))
        return [table[code] for code in codes], None, None

    monkeypatch.setattr(oscillator, "chain", fake_chain)
    code, measured = find_band(None, 0.567, Levels({}, 8, 0.567, table[8], 0.62))
    assert code == 7 and visited == [[7]]
    assert measured == {8: table[8], 7: table[7]}
    visited.clear()
    code, _ = find_band(None, 0.567, Levels({}, 2, 0.567, table[2], 0.62))
    assert code == 7 and visited == [[3], [3, 4, 5], [6, 7, 8]]
    visited.clear()
    code, measured = find_band(None, 0.567, Levels({}, 12, 0.567, table[12], 0.62))
    assert code == 7 and visited == [[11], [11, 10, 9], [8, 7, 6]] and 6 not in measured
    with pytest.raises(MeasurementError):
        find_band(None, 0.6, Levels({}, 8, 0.567, table[8], 0.62))


class ProbedCorner(Netlist):
    """A corner whose probe runs leave every coupled net 10 mV above its operating point."""

    def __init__(self, path, header):
        super().__init__(path)
        self.header, self.vdd, self.restarts, self.probes = header, 1.2, {}, []

    def transient(self, name, title, body, step, stop, vectors, includes=()):
        self.probes.append(name)
        times, tank = wave(offset=0.0, stop=stop)
        columns = {"tank": tank}
        columns.update({node: [0.40] + [0.41] * (len(times) - 1) for node in vectors if node != "tank"})
        return times, columns


def test_restart_of_the_same_deck_takes_the_first_lines(tmp_path):
    from oscillator import restart_lines

    corner = ProbedCorner(tmp_path / "cells.spice", tmp_path / "header.spice")
    corner.netlist.write_text(CELLS + ".subckt cap_bank outp outn b0 vss\nXC0 outp vss cap_cmim w=2u l=2u m=1\n.ends\n")
    levels = Levels({"vbdeg": 0.73}, 8, 0.567, 6.344e9, 0.62)
    first = restart_lines(corner, "mid", 7, 0.567, levels)
    assert corner.probes == ["mid_probe0", "mid_probe1"]
    assert "v(xosc.xvco.xcore.gp)=0.38000" in first[0] and "v(xosc.vbdeg)=0.73000" in first[0]
    assert restart_lines(corner, "isf", 7, 0.567, levels) == first and len(corner.probes) == 2
    moved = Levels({"vbdeg": 0.74}, 8, 0.567, 6.344e9, 0.62)
    for code, vctrl, others in ((8, 0.567, levels), (7, 0.31, levels), (7, 0.567, moved)):
        restart_lines(corner, "other", code, vctrl, others)
    assert len(corner.probes) == 8
