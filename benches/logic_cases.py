"""Cases of the logic bench: pll_ctrl in Icarus with its loops closed around the loop model."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, SimTimeoutError, Timer, with_timeout

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from logic_plant import DIVIDE, Plant, Reference, now_s  # noqa: E402
from model.parameters import Tuning, nominal  # noqa: E402
from model.phase import PhaseModel  # noqa: E402
from model.search import band_search  # noqa: E402

RESET, BIAS_WAIT, SEARCH, ACQUIRE, LOCKED, LOST, FAIL, STANDBY, WAKE = range(9)
STATE_NAMES = ["RESET", "BIAS_WAIT", "SEARCH", "ACQUIRE", "LOCKED", "LOST", "FAIL", "STANDBY", "WAKE"]
CTRL, BAND, RESERVED, STATUS, COUNT_LO, COUNT_HI = range(6)
ENABLE, STANDBY_BIT, AUTO_RECAL, OVERRIDE = 1, 2, 4, 8

SEARCH_TARGET = 512
LOCK_TARGET = 128
WINDOW_REFERENCE_CYCLES = 256
COLD_START_LIMIT_US = 12.0
RELOCK_LIMIT_US = 0.5
PHASE_LIMIT_S = 20e-12
CASE_LIMIT_CYCLES = 10000

# 8 fb cycles without a clk_ctl edge, plus the heartbeat's half rate and its synchroniser
WATCHDOG_LIMIT_FB_CYCLES = 13


class CaseFailure(Exception):
    pass


class Harness:
    def __init__(self, dut, tuning, loop):
        self.dut = dut
        self.tuning = tuning
        self.loop = loop
        self.failures = []
        self.reference = Reference(dut)
        self.plant = Plant(dut, tuning, loop, PhaseModel(loop, tuning), self.reference)
        self.states = []
        self.windows = []
        self.searches = []
        self.current_search = None
        self.lock_edges = []
        self.release_s = None
        self.tasks = []

    # bench control

    async def start(self, reference_hz):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.reference.start(reference_hz)
        await Timer(1, "ns")
        self.plant.start()
        self.plant.evaluate()
        for watcher in (self._watch_state, self._watch_windows, self._watch_lock):
            self.tasks.append(cocotb.start_soon(watcher()))
        for _ in range(4):
            await RisingEdge(dut.clk_ctl)
        await Timer(3, "ns")
        dut.rst_n.value = 1
        self.release_s = now_s()

    def close(self):
        for task in self.tasks:
            task.cancel()
        self.plant.close()
        self.reference.listeners.clear()
        self.reference.stop()

    def check(self, condition, reason):
        if not condition:
            self.failures.append(reason)
        return condition

    def require(self, condition, reason):
        if not condition:
            raise CaseFailure(reason)

    # monitors

    async def _watch_state(self):
        dut = self.dut
        previous = None
        while True:
            await ReadOnly()
            state = int(dut.state.value)
            if state != previous:
                self.states.append((now_s(), state))
                if state == SEARCH:
                    self.current_search = []
                elif previous == SEARCH and self.current_search is not None:
                    if state == ACQUIRE:
                        self.searches.append({
                            "windows": self.current_search,
                            "code": int(dut.kept_code.value),
                            "count": int(dut.best_count.value),
                            "reference_hz": self.reference.frequency,
                            "end_s": now_s(),
                        })
                    self.current_search = None
                previous = state
            await dut.state.value_change

    async def _watch_windows(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.measure_valid)
            await ReadOnly()
            entry = {
                "time_s": now_s(),
                "state": int(dut.state.value),
                "code": int(dut.candidate.value),
                "band": int(dut.band.value),
                "count": int(dut.measure_count.value),
                "timeout": int(dut.measure_timeout.value),
            }
            self.windows.append(entry)
            if entry["state"] == SEARCH and self.current_search is not None:
                self.current_search.append(entry)

    async def _watch_lock(self):
        dut = self.dut
        while True:
            await dut.lock.value_change
            await ReadOnly()
            self.lock_edges.append((now_s(), int(dut.lock.value)))

    # waits

    async def wait_us(self, time_us):
        await Timer(round(time_us * 1e6), "ps")

    async def wait_for(self, predicate, limit_us, what):
        """Waits on clk_ctl edges until predicate() holds; fails after limit_us."""
        end = now_s() + limit_us * 1e-6
        while not predicate():
            if now_s() > end:
                raise CaseFailure(f"{what} not seen within {limit_us:g} us")
            await First(RisingEdge(self.dut.clk_ctl), Timer(50, "ns"))
            await ReadOnly()
        await Timer(1, "ps")

    async def wait_state(self, state, limit_us):
        await self.wait_for(lambda: self.state() == state, limit_us, f"state {STATE_NAMES[state]}")

    async def wait_lock(self, limit_us):
        await self.wait_for(lambda: self.value("lock") == 1, limit_us, "lock")

    def state(self):
        return int(self.dut.state.value)

    def value(self, name):
        return int(getattr(self.dut, name).value)

    # register port, synchronous to clk_ctl

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ctl)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_ctl)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ctl)
        dut.reg_addr.value = address
        dut.reg_we.value = 0
        await FallingEdge(dut.clk_ctl)
        return int(dut.reg_rdata.value)

    # judgements

    def ideal_count(self, code, reference_hz):
        feedback = float(self.tuning.frequency(code, self.loop.vmid_v)) / DIVIDE
        return 2 * WINDOW_REFERENCE_CYCLES * feedback / reference_hz

    def broken_during(self, start_s, end_s):
        for begin, finish in self.plant.broken_spans:
            if begin <= end_s and (finish is None or finish + 2e-6 >= start_s):
                return True
        return False

    def check_search(self, search, target_hz, label="search"):
        """pll_ctrl's search against model/search.py on the same counts, and against the table."""
        search["checked"] = True
        counts = {entry["code"]: entry["count"] for entry in search["windows"]}
        order = [entry["code"] for entry in search["windows"]]
        asked = []

        def count_of_code(code):
            asked.append(code)
            if code not in counts:
                raise CaseFailure(f"{label}: model/search.py asked for code {code}, which pll_ctrl never counted")
            return counts[code]

        result = band_search(count_of_code, SEARCH_TARGET)
        self.check(asked == order, f"{label}: codes counted {order}, model/search.py asks {asked}")
        self.check((result.code, result.count) == (search["code"], search["count"]),
                   f"{label}: pll_ctrl kept code {search['code']} count {search['count']}, "
                   f"model/search.py picks code {result.code} count {result.count}")
        self.check(result.windows == len(order), f"{label}: {len(order)} windows, model/search.py {result.windows}")

        reference_hz = search["reference_hz"]
        for entry in search["windows"]:
            if self.broken_during(entry["time_s"] - 1.5e-6, entry["time_s"]):
                continue
            ideal = self.ideal_count(entry["code"], reference_hz)
            self.check(not entry["timeout"] and abs(entry["count"] - ideal) <= 1.0,
                       f"{label}: code {entry['code']} counted {entry['count']} (time-out {entry['timeout']}), "
                       f"{ideal:.2f} expected")

        if target_hz is not None:
            error = {code: abs(float(self.tuning.frequency(code, self.loop.vmid_v)) - target_hz) for code in self.tuning.codes}
            nearest = min(error, key=error.get)
            allowed = error[nearest] + 2 * target_hz / SEARCH_TARGET
            self.check(error[search["code"]] <= allowed,
                       f"{label}: kept code {search['code']} is {error[search['code']] / target_hz * 100:.3f} % off, "
                       f"code {nearest} is {error[nearest] / target_hz * 100:.3f} % off")
        return result

    def phase_after(self, start_s):
        return [(time_s, error) for time_s, error in self.plant.phase_errors if time_s >= start_s and time_s <= now_s()]

    def settled_time(self, start_s):
        """Time from start_s after which every phase error sample stays under the limit, or None."""
        samples = self.phase_after(start_s)
        if not samples:
            return None
        last_outside = None
        for time_s, error in samples:
            if abs(error) >= PHASE_LIMIT_S:
                last_outside = time_s
        if last_outside is None:
            return samples[0][0] - start_s
        if last_outside >= samples[-1][0]:
            return None
        following = [time_s for time_s, _ in samples if time_s > last_outside]
        return following[0] - start_s

    def finish(self):
        for number, search in enumerate(self.searches):
            if not search.get("checked"):
                try:
                    self.check_search(search, None, f"search {number + 1}")
                except CaseFailure as failure:
                    self.failures.append(str(failure))
        self.failures.extend(self.plant.violations)
        self.failures.extend(self.plant.model_errors)


# cases

async def cold_start(h, target_hz):
    reference_hz = target_hz / DIVIDE
    await h.start(reference_hz)
    await h.wait_lock(COLD_START_LIMIT_US + 8)
    lock_time_us = (now_s() - h.release_s) * 1e6
    h.check(lock_time_us <= COLD_START_LIMIT_US, f"lock after {lock_time_us:.2f} us")
    h.require(len(h.searches) == 1, f"{len(h.searches)} searches before lock")
    search = h.searches[0]
    h.check_search(search, target_hz)
    h.check(h.value("band") == search["code"], f"band {h.value('band')} in lock, search kept {search['code']}")

    lock_s = now_s()
    await h.wait_us(2.0)
    h.check(h.value("lock") == 1 and len(h.lock_edges) == 1, "lock did not hold for 2 us")
    worst = max((abs(error) for _, error in h.phase_after(lock_s)), default=None)
    h.require(worst is not None, "no phase samples in lock")
    h.check(worst < PHASE_LIMIT_S, f"phase error {worst * 1e12:.1f} ps after lock")
    status = await h.read(STATUS)
    h.check(status & 0x0F == 0x03 and status >> 4 == LOCKED, f"STATUS reads {status:#04x} in lock")
    return f"code {search['code']}, lock at {lock_time_us:.2f} us, {worst * 1e12:.2f} ps"


async def search_only(h, target_hz):
    await h.start(target_hz / DIVIDE)
    await h.wait_state(ACQUIRE, 9.0)
    h.require(len(h.searches) == 1, f"{len(h.searches)} searches")
    result = h.check_search(h.searches[0], target_hz)
    return f"code {result.code}, count {result.count}"


async def chosen_code(h, target_hz, code, windows):
    text = await cold_start(h, target_hz)
    search = h.searches[0]
    h.check(search["code"] == code, f"kept code {search['code']}, code {code} expected")
    h.check(len(search["windows"]) == windows, f"{len(search['windows'])} windows, {windows} expected")
    return text


async def out_of_reach(h, target_hz):
    await h.start(target_hz / DIVIDE)
    await h.wait_state(FAIL, 45.0)
    h.check(h.value("cal_fail") == 1, "cal_fail low in FAIL")
    h.check(all(value == 0 for _, value in h.lock_edges) and h.value("lock") == 0, "lock asserted")
    h.check(len(h.searches) == 3, f"{len(h.searches)} searches, 3 expected (two recalibrations)")
    for number, search in enumerate(h.searches):
        h.check_search(search, None, f"search {number + 1}")
    best = h.searches[-1]["code"]
    h.check(best == 0, f"best code {best}, code 0 expected")
    closed = {name: h.value(name) for name in ("vco_en", "cp_en", "preset", "pfd_clr", "div_rst_n")}
    h.check(closed == {"vco_en": 1, "cp_en": 1, "preset": 0, "pfd_clr": 0, "div_rst_n": 1},
            f"loop not closed in FAIL: {closed}")
    h.check(h.value("band") == best, f"band {h.value('band')} in FAIL, best code {best}")
    await h.wait_us(1.0)
    h.check(h.state() == FAIL, f"left FAIL for {STATE_NAMES[h.state()]}")
    status = await h.read(STATUS)
    h.check(status & 0x04 and status >> 4 == FAIL, f"STATUS reads {status:#04x} in FAIL")

    # still answers: standby and back
    await h.write(CTRL, ENABLE | STANDBY_BIT | AUTO_RECAL)
    await h.wait_state(STANDBY, 0.1)
    h.check(h.value("vco_en") == 0 and h.value("div_rst_n") == 0, "oscillator or divider left running in standby")
    h.check(h.value("band") == best, "band code lost in standby")
    return f"FAIL at {(h.states[-1][0] - h.release_s) * 1e6:.1f} us with code {best}"


async def reference_stop(h):
    await h.start(200e6)
    await h.wait_lock(20.0)
    await h.wait_us(1.0)
    band = h.value("band")

    stop_s = now_s()
    h.reference.stop()
    await h.wait_us(1.0)
    falls = [time_s for time_s, value in h.lock_edges if value == 0 and time_s >= stop_s]
    h.require(falls, "lock stayed high with the reference stopped")
    fb_cycles = (falls[0] - stop_s) * 200e6
    h.check(fb_cycles <= WATCHDOG_LIMIT_FB_CYCLES, f"lock fell {fb_cycles:.1f} fb cycles after the reference stopped")
    h.check(h.value("cp_en") == 0, "pump left on with the reference stopped")
    h.check(h.value("lock") == 0, "lock high with the reference stopped")

    h.reference.start(200e6)
    restart_s = now_s()
    # the stall flag reaches STATUS through a two-flop synchroniser
    for _ in range(3):
        await RisingEdge(h.dut.clk_ctl)
    status = await h.read(STATUS)
    h.check(status & 0x08, f"sticky loss not set after the restart (STATUS {status:#04x})")
    await h.wait_lock(20.0)
    relock_us = (now_s() - restart_s) * 1e6
    h.check(h.value("band") == band, f"relocked in band {h.value('band')}, was {band}")
    status = await h.read(STATUS)
    h.check(status & 0x09 == 0x09, f"STATUS reads {status:#04x} after relock, lock and sticky loss expected")
    await h.write(STATUS, 0x08)
    status = await h.read(STATUS)
    h.check(status & 0x08 == 0, f"sticky loss not cleared by a write (STATUS {status:#04x})")
    return f"lock fell after {fb_cycles:.1f} fb cycles, relock {relock_us:.2f} us after the restart"


async def fb_stop(h, between):
    dut = h.dut
    await h.start(200e6)
    await h.wait_lock(20.0)
    await h.wait_us(0.5)
    previous = [entry for entry in h.windows if entry["state"] == LOCKED]
    h.require(previous and previous[-1]["count"] == LOCK_TARGET, "no lock window with the target count")

    if between:
        await RisingEdge(dut.measure_valid)
        await Timer(1, "ns")
        h.require(h.value("counter_enable") == 0, "window open when fb was to stop")
    else:
        await RisingEdge(dut.counter_enable)
        await Timer(100, "ns")
    stop_s = now_s()
    h.plant.break_fb(True)

    await RisingEdge(dut.measure_valid)
    await ReadOnly()
    count, timeout = int(dut.measure_count.value), int(dut.measure_timeout.value)
    h.check(timeout or count == 0, f"window after fb stopped gave {count} (time-out {timeout})")
    h.check(count != LOCK_TARGET, "window after fb stopped gave the previous count")
    await Timer(1, "ns")
    await h.wait_for(lambda: h.value("lock") == 0, 0.2, "lock falling")
    loss_us = (now_s() - stop_s) * 1e6
    status = await h.read(STATUS)
    h.check(status & 0x08, f"sticky loss not set (STATUS {status:#04x})")
    count_high = await h.read(COUNT_HI)
    count_low = await h.read(COUNT_LO)
    h.check(count_high & 0x80 or (count_high & 0x07) * 256 + count_low == 0,
            f"COUNT reads {count_high:#04x} {count_low:#04x} after fb stopped")

    await h.wait_us(2.0)
    h.check(h.value("lock") == 0, "lock high with fb stopped")
    h.plant.break_fb(False)
    await h.wait_lock(40.0)
    return f"lock fell {loss_us:.2f} us after fb stopped, relocked"


async def standby_wake(h):
    await h.start(200e6)
    await h.wait_lock(20.0)
    await h.wait_us(0.5)
    band = h.value("band")
    searches = len(h.searches)

    await h.write(CTRL, ENABLE | STANDBY_BIT | AUTO_RECAL)
    await h.wait_state(STANDBY, 0.1)
    safe = {name: h.value(name) for name in ("vco_en", "cp_en", "preset", "pfd_clr", "div_rst_n", "lock")}
    h.check(safe == {"vco_en": 0, "cp_en": 0, "preset": 1, "pfd_clr": 1, "div_rst_n": 0, "lock": 0},
            f"standby outputs {safe}")
    await h.wait_us(2.0)
    h.check(h.value("band") == band, f"band {h.value('band')} in standby, was {band}")
    register = await h.read(BAND)
    h.check(register == band, f"BAND reads {register} in standby, kept code {band}")

    await h.write(CTRL, ENABLE | AUTO_RECAL)
    await h.wait_for(lambda: h.value("vco_en") == 1, 0.1, "vco_en")
    wake_s = now_s()
    await h.wait_for(lambda: h.value("div_rst_n") == 1, 0.2, "div_rst_n release")
    release_ns = (now_s() - wake_s) * 1e9
    h.check(50 <= release_ns <= 70, f"div_rst_n released {release_ns:.1f} ns after vco_en")
    await h.wait_lock(5.0)
    lock_us = (now_s() - wake_s) * 1e6
    await h.wait_us(1.0)
    h.check(len(h.searches) == searches, "standby exit ran a search")
    h.check(h.value("band") == band, f"relocked in band {h.value('band')}, was {band}")
    settled = h.settled_time(wake_s)
    h.require(settled is not None, "phase error never settled after wake")
    h.check(settled * 1e6 <= RELOCK_LIMIT_US,
            f"phase error under {PHASE_LIMIT_S * 1e12:.0f} ps only {settled * 1e6:.3f} us after wake")
    return f"settled {settled * 1e6:.3f} us after wake, lock flag at {lock_us:.2f} us"


async def write_during_search(h):
    target_hz = 6.4e9
    dut = h.dut
    await h.start(target_hz / DIVIDE)
    await h.wait_state(SEARCH, 2.0)
    await RisingEdge(dut.measure_valid)
    await h.write(BAND, 5)
    await h.write(CTRL, ENABLE | AUTO_RECAL)
    await h.write(STATUS, 0xFF)

    # band_reg only reaches the pins under band_override, so the registers are compared inside
    registers = ("ctrl_enable", "ctrl_standby", "ctrl_auto_recal", "ctrl_override", "band_reg", "loss")
    before = {name: h.value(name) for name in registers}
    await h.write(RESERVED, 0xFF)
    after = {name: h.value(name) for name in registers}
    h.check(after == before, f"a write to address {RESERVED} changed the registers from {before} to {after}")
    control = await h.read(CTRL)
    h.check(control == ENABLE | AUTO_RECAL, f"CTRL reads {control:#04x} after the register writes")
    reserved = await h.read(RESERVED)
    h.check(reserved == 0, f"address {RESERVED} reads {reserved:#04x} after a write of 0xff")
    h.check(h.state() == SEARCH, f"search left for {STATE_NAMES[h.state()]} after register writes")
    await h.wait_state(ACQUIRE, 8.0)
    h.require(len(h.searches) == 1, f"{len(h.searches)} searches")
    result = h.check_search(h.searches[0], target_hz)
    h.check(h.value("band") == result.code, f"band {h.value('band')} after the search, code {result.code} kept")
    last = h.searches[0]["windows"][-1]["count"]
    count = (await h.read(COUNT_HI) & 0x07) * 256 + await h.read(COUNT_LO)
    h.check(count == last, f"COUNT reads {count}, last window counted {last}")
    await h.wait_lock(5.0)
    return f"code {result.code}, address {RESERVED} reads 0, locked"


SAFE = {"vco_en": 0, "cp_en": 0, "preset": 1, "pfd_clr": 1, "div_rst_n": 0, "lock": 0, "cal_fail": 0}


async def reset_in(h, state):
    dut = h.dut
    target_hz = 6.4e9
    if state in (LOST, FAIL):
        target_hz = float(h.tuning.frequency(0, 1.2)) * 1.004
    await h.start(target_hz / DIVIDE)

    if state in (STANDBY, WAKE):
        await h.wait_lock(20.0)
        await h.write(CTRL, ENABLE | STANDBY_BIT | AUTO_RECAL)
        await h.wait_state(STANDBY, 0.1)
        if state == WAKE:
            await h.write(CTRL, ENABLE | AUTO_RECAL)
    elif state == LOCKED:
        await h.wait_lock(20.0)
    limit = 45.0 if state == FAIL else 20.0
    await h.wait_state(state, limit)
    await Timer(3, "ns")

    dut.rst_n.value = 0
    await Timer(1, "ns")
    outputs = {name: h.value(name) for name in SAFE}
    h.check(outputs == SAFE, f"outputs in reset {outputs}")
    h.check(h.state() == RESET, f"state {STATE_NAMES[h.state()]} in reset")
    await h.wait_us(0.05)
    dut.rst_n.value = 1
    h.release_s = now_s()
    count = len(h.searches)
    await h.wait_state(BIAS_WAIT, 0.1)
    control = await h.read(CTRL)
    h.check(control == ENABLE | AUTO_RECAL, f"CTRL reads {control:#04x} after reset")
    await h.wait_state(ACQUIRE, 9.0)
    h.require(len(h.searches) == count + 1, "no search after reset")
    h.check_search(h.searches[-1], target_hz)
    return "safe outputs, search after release"


def cases(tuning):
    vmid = 0.58

    def middle(code):
        return float(tuning.frequency(code, vmid))

    listed = [
        ("cold_start_6.24", lambda h: cold_start(h, 6.24e9)),
        ("cold_start_6.40", lambda h: cold_start(h, 6.40e9)),
        ("cold_start_6.56", lambda h: cold_start(h, 6.56e9)),
    ]
    for code in range(15):
        upper, lower = middle(code), middle(code + 1)
        for name, share in (("low", 0.2), ("high", 0.8)):
            target = lower + share * (upper - lower)
            listed.append((f"boundary_{code}_{code + 1}_{name}", lambda h, target=target: search_only(h, target)))
    listed += [
        ("code_0", lambda h: chosen_code(h, middle(0) * 1.001, 0, 5)),
        ("code_15", lambda h: chosen_code(h, middle(15) * 0.999, 15, 4)),
        ("out_of_reach", lambda h: out_of_reach(h, float(tuning.frequency(0, 1.2)) * 1.004)),
        ("reference_stop", reference_stop),
        ("fb_stop_mid_window", lambda h: fb_stop(h, between=False)),
        ("fb_stop_between_windows", lambda h: fb_stop(h, between=True)),
        ("standby_wake", standby_wake),
        ("write_during_search", write_during_search),
    ]
    for state in (BIAS_WAIT, SEARCH, ACQUIRE, LOCKED, LOST, FAIL, STANDBY, WAKE):
        listed.append((f"reset_in_{STATE_NAMES[state].lower()}", lambda h, state=state: reset_in(h, state)))
    return listed


@cocotb.test()
async def logic_cases(dut):
    tuning = Tuning.from_csv(ROOT / "tests/cases/bands.csv")
    loop = nominal(tuning)
    listed = cases(tuning)
    summary = Path(os.environ.get("LOGIC_SUMMARY", "logic_summary.jsonl"))
    with summary.open("w") as handle:
        handle.write(json.dumps({"cases": [name for name, _ in listed]}) + "\n")

    for name, case in listed:
        harness = Harness(dut, tuning, loop)
        note = ""
        try:
            note = await with_timeout(case(harness), CASE_LIMIT_CYCLES * 10, "ns")
        except CaseFailure as failure:
            harness.failures.append(str(failure))
        except SimTimeoutError:
            harness.failures.append(f"did not finish within {CASE_LIMIT_CYCLES} clk_ctl cycles")
        except Exception as error:
            harness.failures.append(f"crashed: {type(error).__name__}: {error}")
        finally:
            harness.close()
        harness.finish()
        record = {"case": name, "pass": not harness.failures, "failures": harness.failures, "note": note or ""}
        with summary.open("a") as handle:
            handle.write(json.dumps(record) + "\n")
        await Timer(100, "ns")
