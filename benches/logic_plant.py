"""Reference, clk_ctl and feedback divider around pll_ctrl, with the loop model in place of the analog blocks."""

import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

DIVIDE = 32
HALF_CYCLE = 16

# fb sits high in reset. div_release frees div16 on the first reference edge
# after div_rst_n, and fb first rises about one reference period (DIVIDE VCO
# cycles) after that edge. div_release then aligns fb on the reference with the
# PFD held clear, and the PFD first compares the reference edge ALIGN_PERIODS
# after the releasing edge, with fb off by the first-edge error. Both are the
# figures of the four tank phases of the divider testbench at tt (mean error).
# The plant keeps fb running from the release, so the swallowed clk_half
# periods are not modelled.
FIRST_EDGE = DIVIDE - HALF_CYCLE
FIRST_EDGE_ERROR_S = 98e-12
ALIGN_PERIODS = 4
CHUNK_CYCLES = 400

# clk_ctl follows each reference edge by this much. It stands for div2_ref,
# the clock tree and the flops' clock-to-output delay, which the RTL has none
# of, so that fb edges in lock do not fall on the same instant as the window
# enable.
CLOCK_DELAY_S = 100e-12


def now_s():
    return get_sim_time("step") * 1e-15


def steps(time_s):
    return int(round(time_s * 1e15))


async def wait_until(time_s):
    delay = steps(time_s) - get_sim_time("step")
    if delay > 0:
        await Timer(delay, "step")


def edge_phase(index):
    """VCO cycles from divider release to fb edge number index (even falling, odd rising)."""
    return FIRST_EDGE + HALF_CYCLE * index


class Reference:
    def __init__(self, dut):
        self.dut = dut
        self.frequency = None
        self.origin = 0.0
        self.running = False
        self.level = 0
        self.task = None
        self.listeners = []
        dut.clk_ctl.value = 0

    def edge(self, index):
        return self.origin + index / self.frequency

    def next_index(self, time_s):
        index = math.floor((time_s - self.origin) * self.frequency) + 1
        while self.edge(index) <= time_s:
            index += 1
        while self.edge(index - 1) > time_s:
            index -= 1
        return index

    def start(self, frequency_hz):
        # clk_ctl rises on even reference edges, so a clock left high falls first
        self.frequency = frequency_hz
        first = 1 if self.level else 0
        self.origin = now_s() + 1 / frequency_hz - first / frequency_hz
        self.running = True
        self.task = cocotb.start_soon(self._drive(first))
        for listener in self.listeners:
            listener()

    def stop(self):
        self.running = False
        if self.task is not None:
            self.task.cancel()
            self.task = None
        for listener in self.listeners:
            listener()

    async def _drive(self, index):
        while True:
            await wait_until(self.edge(index) + CLOCK_DELAY_S)
            self.level = 1 - index % 2
            self.dut.clk_ctl.value = self.level
            index += 1


class Plant:
    """fb from the VCO and divider: free running at vmid while preset, from the phase model while the loop is closed."""

    def __init__(self, dut, tuning, loop, model, reference):
        self.dut = dut
        self.tuning = tuning
        self.loop = loop
        self.model = model
        self.reference = reference
        self.vmid = loop.vmid_v
        self.vctrl = self.vmid
        self.mode = ("reset",)
        self.broken = False
        self.broken_spans = []
        self.level = 1
        self.next_edge = 0
        self.previous_time = 0.0
        self.previous_phase = 0.0
        self.pending_time = None
        self.releasing_edge = None
        self.task = None
        self.watcher = None
        self.active = False
        self.outputs = None
        self.violations = []
        self.phase_errors = []
        self.closures = []
        self.model_errors = []
        dut.fb.value = 1
        reference.listeners.append(self.evaluate)

    def start(self):
        self.active = True
        self.watcher = cocotb.start_soon(self._watch())

    def close(self):
        self.active = False
        for task in (self.task, self.watcher):
            if task is not None:
                task.cancel()
        self.task = self.watcher = None

    def frequency(self, band, vctrl):
        return float(self.tuning.frequency(band, vctrl))

    def phase_now(self, time_s):
        if self.pending_time is None or self.pending_time <= self.previous_time:
            return self.previous_phase
        fraction = (time_s - self.previous_time) / (self.pending_time - self.previous_time)
        fraction = min(max(fraction, 0.0), 1.0)
        return self.previous_phase + (edge_phase(self.next_edge) - self.previous_phase) * fraction

    def break_fb(self, broken):
        self.broken = broken
        if broken:
            self.broken_spans.append([now_s(), None])
        elif self.broken_spans and self.broken_spans[-1][1] is None:
            self.broken_spans[-1][1] = now_s()
        self.evaluate()

    def _outputs(self):
        values = {}
        for name in ("vco_en", "div_rst_n", "preset", "cp_en", "pfd_clr", "band"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.violations.append(f"{name} is {value} at {now_s() * 1e6:.3f} us")
                return None
            values[name] = int(value)
        return values

    def evaluate(self):
        if not self.active:
            return
        time_s = now_s()
        outputs = self._outputs()
        if outputs is None:
            return
        if outputs["div_rst_n"] and not outputs["vco_en"]:
            self.violations.append(f"div_rst_n high with the oscillator stopped at {time_s * 1e6:.3f} us")
        if outputs["preset"] and not outputs["pfd_clr"]:
            self.violations.append(f"pfd_clr released while the filter is preset at {time_s * 1e6:.3f} us")
        if self.outputs is not None and self.outputs["pfd_clr"] and not outputs["pfd_clr"] and not self.outputs["div_rst_n"]:
            if not outputs["div_rst_n"]:
                self.violations.append(f"pfd_clr released before the divider at {time_s * 1e6:.3f} us")
        self.outputs = outputs

        # the release flop takes div_rst_n on a reference edge and keeps it if the reference stops
        if not outputs["div_rst_n"] or not outputs["vco_en"]:
            self.releasing_edge = None
        elif self.releasing_edge is None and self.reference.running:
            self.releasing_edge = self.reference.edge(self.reference.next_index(time_s))

        band = outputs["band"]
        if self.broken:
            mode = ("broken",)
        elif self.releasing_edge is None:
            mode = ("reset",)
        elif outputs["preset"]:
            mode = ("free", band)
        elif outputs["cp_en"] and not outputs["pfd_clr"] and self.reference.running:
            mode = ("loop", band)
        else:
            mode = ("hold", band)
        if mode == self.mode:
            return

        old = self.mode[0]
        phase = self.phase_now(time_s)
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.mode = mode
        self.pending_time = None

        if mode[0] == "reset":
            # the divider's outputs are held high in reset
            self.level = 1
            self.dut.fb.value = 1
            self.next_edge = 0
            self.previous_time, self.previous_phase = time_s, 0.0
            return
        if mode[0] == "broken":
            self.previous_time, self.previous_phase = time_s, phase
            return

        if old == "reset":
            self.next_edge = 0
            self.previous_time, self.previous_phase = self.releasing_edge + FIRST_EDGE_ERROR_S, 0.0
        elif time_s >= self.previous_time:
            self.previous_time, self.previous_phase = time_s, phase

        if mode[0] == "free":
            self.vctrl = self.vmid
            events = self._free(self.frequency(band, self.vmid))
        elif mode[0] == "hold":
            events = self._free(self.frequency(band, self.vctrl))
        else:
            events = self._closed(band, time_s)
        self.task = cocotb.start_soon(self._run(events))

    async def _watch(self):
        signals = [self.dut.vco_en, self.dut.div_rst_n, self.dut.preset, self.dut.cp_en, self.dut.pfd_clr, self.dut.band]
        while True:
            await First(*(signal.value_change for signal in signals))
            await Timer(1, "step")
            self.evaluate()

    async def _run(self, events):
        for time_s in events:
            self.pending_time = time_s
            await wait_until(time_s)
            index = self.next_edge
            self.level = index % 2
            self.dut.fb.value = self.level
            self.previous_time = time_s
            self.previous_phase = edge_phase(index)
            self.next_edge = index + 1

    def _free(self, vco_hz):
        while True:
            yield self.previous_time + (edge_phase(self.next_edge) - self.previous_phase) / vco_hz

    def _closed(self, band, closed_s):
        vco_hz = self.frequency(band, self.vctrl)

        # the pfd stays cleared until the falling reference edge after the last check, then pairs the next edges
        reference_hz = self.reference.frequency
        aligned_s = self.releasing_edge + (ALIGN_PERIODS - 1) / reference_hz
        start_index = self.reference.next_index(max(closed_s, aligned_s))
        rising = self.next_edge if self.next_edge % 2 else self.next_edge + 1
        first_rise = self.previous_time + (edge_phase(rising) - self.previous_phase) / vco_hz
        while first_rise < aligned_s + 0.5 / reference_hz:
            rising += 2
            first_rise = self.previous_time + (edge_phase(rising) - self.previous_phase) / vco_hz
        while self.next_edge < rising:
            yield self.previous_time + (edge_phase(self.next_edge) - self.previous_phase) / vco_hz
        phase_start = first_rise - self.reference.edge(start_index)
        vctrl_start = self.vctrl
        self.closures.append((closed_s, band, phase_start, vctrl_start))
        cycle = 0
        while True:
            try:
                trajectory = self.model.run(band, reference_hz, CHUNK_CYCLES, vctrl_start, phase_start)
            except Exception as error:
                self.model_errors.append(f"phase model failed: {error}")
                raise
            for index in range(CHUNK_CYCLES):
                reference_s = self.reference.edge(start_index + cycle)
                error_s = float(trajectory.phase_error_s[index])
                feedback_hz = float(trajectory.feedback_hz[index])
                self.vctrl = float(trajectory.vctrl_v[index])
                self.phase_errors.append((reference_s, error_s))
                rise = reference_s + error_s
                yield rise
                yield rise + 0.5 / feedback_hz
                cycle += 1
            next_rise = rise + 1 / feedback_hz
            phase_start = next_rise - self.reference.edge(start_index + cycle)
            vctrl_start = self.vctrl
