from pathlib import Path

import pytest

from edges import MeasurementError
from spicerun import Corner, SimulationError
from standby import (CLOCK_TO_OUTPUT, CONTROL_PINS, EDGE, LOGIC, Sequenced, control_sources, extreme, extremes,
                     first_after, on_clock, pair_edges, rtl_parameter, settling, wake_sequence)

PERIOD = 5e-9
CLOCKS = [1e-9 + 10e-9 * index for index in range(40)]


def test_rtl_parameter_reads_the_value():
    text = "  localparam int BIAS_CYCLES = 50;\n  localparam int WAKE_CYCLES = 7;\n"
    assert rtl_parameter(text, "WAKE_CYCLES") == 7
    assert rtl_parameter(text, "BIAS_CYCLES") == 50


def test_rtl_parameter_missing_fails():
    with pytest.raises(MeasurementError):
        rtl_parameter("localparam int WAKE = 5;", "WAKE_CYCLES")


def test_the_logic_gives_its_wake_length():
    assert rtl_parameter(LOGIC.read_text(), "WAKE_CYCLES") >= 1


def test_wake_sequence_follows_the_state_machine():
    sequence = wake_sequence(CLOCKS, 3, 5)
    assert sequence["vco_en"] == [(pytest.approx(CLOCKS[3] + CLOCK_TO_OUTPUT), 1)]
    assert sequence["preset"] == [(pytest.approx(CLOCKS[8] + CLOCK_TO_OUTPUT), 0)]
    assert sequence["cp_en"] == [(pytest.approx(CLOCKS[8] + CLOCK_TO_OUTPUT), 1)]
    assert sequence["div_rst_n"] == [(pytest.approx(CLOCKS[9] + CLOCK_TO_OUTPUT), 1)]
    assert sequence["pfd_clr"] == [(pytest.approx(CLOCKS[9] + CLOCK_TO_OUTPUT), 0)]


def test_wake_sequence_scales_with_the_wake_length():
    short, long = wake_sequence(CLOCKS, 0, 5), wake_sequence(CLOCKS, 0, 10)
    assert long["div_rst_n"][0][0] - short["div_rst_n"][0][0] == pytest.approx(50e-9)


def test_wake_sequence_past_the_clock_edges_fails():
    with pytest.raises(MeasurementError):
        wake_sequence(CLOCKS, 35, 5)


def levels(text):
    values = text[text.index("pwl(") + 4:-1].split()
    return [(float(moment), float(level)) for moment, level in zip(values[::2], values[1::2])]


def test_control_sources_hold_and_change_levels():
    start = {"vco_en": 1, "cp_en": 1, "preset": 0, "pfd_clr": 0, "div_rst_n": 1, "rst_n": 1}
    lines = control_sources(1.2, start, {"vco_en": [(20e-9, 0), (80e-9, 1)]})
    assert len(lines) == len(CONTROL_PINS)
    line = next(line for line in lines if line.startswith("vco_en "))
    assert levels(line) == [(0.0, 1.2), (20e-9, 1.2), (20e-9 + EDGE, 0.0), (80e-9, 0.0), (80e-9 + EDGE, 1.2)]
    preset = next(line for line in lines if line.startswith("vpreset "))
    assert levels(preset) == [(0.0, 0.0)]


def test_control_sources_without_a_start_level_fail():
    with pytest.raises(MeasurementError):
        control_sources(1.2, {"vco_en": 1}, {})


def test_control_sources_reject_changes_inside_one_edge():
    start = dict.fromkeys(CONTROL_PINS, 0)
    with pytest.raises(MeasurementError):
        control_sources(1.2, start, {"preset": [(20e-9, 1), (20e-9 + EDGE / 2, 0)]})


class Recorder:
    vdd = 1.2

    def transient(self, name, title, body, step, stop, vectors, **options):
        self.body, self.vectors = body, vectors
        return [], {}


LOOP_BODY = ["xpll ...", "vco_en vco_en 0 1.2", "vcp_en cp_en 0 1.2", "vpreset preset 0 0", "vclr pfd_clr 0 pwl(0 1.2)",
             "vdivrst div_rst_n 0 pwl(0 0)", "vrst_n rst_n div_rst_n 0", ".ic v(vctrl)=0.5"]


def test_sequenced_swaps_every_control_source():
    recorder = Recorder()
    Sequenced(recorder, ["vco_en vco_en 0 pwl(0 0)"], {"tank": "v(a)"}).transient("x", "t", LOOP_BODY, 1e-12, 1e-9, {"fb": "v(fb)"})
    assert recorder.body == ["xpll ...", ".ic v(vctrl)=0.5", "vco_en vco_en 0 pwl(0 0)"]
    assert recorder.vectors == {"fb": "v(fb)", "tank": "v(a)"}


def test_sequenced_fails_when_a_control_source_is_missing():
    with pytest.raises(SimulationError):
        Sequenced(Recorder(), [], {}).transient("x", "t", LOOP_BODY[:3], 1e-12, 1e-9, {})


def test_pairing_gives_sign_and_size():
    references = [PERIOD * index for index in range(1, 5)]
    feedback = [references[0] + 30e-12, references[1] - 40e-12, references[2] + 10e-12, references[3]]
    assert pair_edges(references, feedback, PERIOD) == pytest.approx([30e-12, -40e-12, 10e-12, 0.0])


def test_pairing_leaves_reference_edges_without_fb():
    references = [PERIOD * index for index in range(1, 7)]
    feedback = [references[4] + 1e-9, references[5] - 20e-12]
    offsets = pair_edges(references, feedback, PERIOD)
    assert offsets[:4] == [None, None, None, None]
    assert offsets[4:] == pytest.approx([1e-9, -20e-12])


def test_pairing_without_fb_at_all_is_all_missing():
    assert pair_edges([PERIOD, 2 * PERIOD], [], PERIOD) == [None, None]


def test_pairing_without_reference_fails():
    with pytest.raises(MeasurementError):
        pair_edges([], [1e-9], PERIOD)


def trace(errors):
    references = [PERIOD * index for index in range(1, len(errors) + 1)]
    return references, errors


def test_settling_time_of_a_known_decay():
    references, offsets = trace([None, 300e-12, -150e-12, 60e-12, 25e-12, -19e-12] + [5e-12] * 25)
    assert settling(references, offsets, 2e-9, hold=20) == pytest.approx(6 * PERIOD - 2e-9)


def test_settling_counts_from_the_start_given():
    references, offsets = trace([400e-12] * 4 + [1e-12] * 30)
    assert settling(references, offsets, 0.0, hold=20) == pytest.approx(5 * PERIOD)
    assert settling(references, offsets, 3 * PERIOD, hold=20) == pytest.approx(2 * PERIOD)


def test_a_late_missing_edge_restarts_settling():
    references, offsets = trace([1e-12] * 5 + [None] + [1e-12] * 25)
    assert settling(references, offsets, 0.0, hold=20) == pytest.approx(7 * PERIOD)


def test_a_negative_error_counts_by_its_magnitude():
    references, offsets = trace([1e-12] * 5 + [-25e-12] + [1e-12] * 25)
    assert settling(references, offsets, 0.0, hold=20) == pytest.approx(7 * PERIOD)


def test_a_run_that_does_not_settle_fails():
    references, offsets = trace([1e-12] * 30 + [30e-12] + [1e-12] * 5)
    with pytest.raises(MeasurementError):
        settling(references, offsets, 0.0, hold=20)


def test_settling_rejects_unequal_lists():
    with pytest.raises(MeasurementError):
        settling([PERIOD], [], 0.0)


def test_first_edge_after_a_moment():
    assert first_after([1e-9, 5e-9, 9e-9], 4e-9) == 5e-9


def test_no_edge_after_a_moment_fails():
    with pytest.raises(MeasurementError):
        first_after([1e-9, 2e-9], 4e-9)


def test_extremes_after_a_moment_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert extremes(times, [9.0, 0.4, 1.1, 0.6, 0.5], 1.0) == (0.4, 1.1)
    assert extremes(times, [-9.0, 1.1, 0.4, 0.6, 0.5], 1.0) == (0.4, 1.1)


def test_extremes_past_the_run_fail():
    with pytest.raises(MeasurementError):
        extremes([0.0, 1.0], [0.5, 0.6], 2.0)


def corner_in(folder, monkeypatch, header):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                       "SIGNOFF_DIR": folder / "run", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(key, str(value))
    return Corner("drift")


HEADER = "* tt\n.lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_extreme_moves_temperature_and_supply_only(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch, HEADER)
    hot = extreme(corner, "hot", "loop")
    text = Path(hot.header).read_text()
    assert ".temp 125\n" in text and ".param vdd=1.14\n" in text and ".lib models mos_tt\n" in text
    assert ".temp 27" not in text
    assert (hot.vdd, hot.temperature) == (1.14, 125.0)
    cold = extreme(corner, "cold", "search")
    assert (cold.vdd, cold.temperature) == (1.26, -40.0)
    assert cold.folder != hot.folder


def test_extreme_of_a_header_without_temperature_fails(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch, HEADER.replace(".temp 27\n", ""))
    with pytest.raises(SimulationError):
        extreme(corner, "cold", "search")


def test_control_moments_on_the_clock():
    on_clock(CLOCKS, [CLOCKS[3] + CLOCK_TO_OUTPUT, CLOCKS[9] + CLOCK_TO_OUTPUT])


def test_a_control_moment_a_reference_period_off_fails():
    with pytest.raises(MeasurementError):
        on_clock(CLOCKS, [CLOCKS[3] + CLOCK_TO_OUTPUT + PERIOD])


def test_control_moments_without_a_clock_fail():
    with pytest.raises(MeasurementError):
        on_clock([], [CLOCKS[3]])
