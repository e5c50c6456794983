"""Loop parameters from the block characterisation of one corner."""

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC = -150.0
LOCK_SLOPE_SPAN_S = 20e-12


class CharacterisationError(ValueError):
    pass


def _field(record, key, where):
    if not isinstance(record, dict):
        raise CharacterisationError(f"{where} is not a table")
    if key not in record:
        raise CharacterisationError(f"{where}.{key} is missing")
    return record[key]


def _number(record, key, where, positive=False, allow_zero=False):
    value = _field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{where}.{key} is not a finite number: {value!r}")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise CharacterisationError(f"{where}.{key} must be positive: {value!r}")
    return float(value)


RELEASE_KEYS = ("first_edge_error_s", "release_latency_s", "vco_start_s")


def _release(record, where):
    """The release figures, all three or none: the lock bench measures its own start and leaves them out."""
    present = [key for key in RELEASE_KEYS if key in record]
    if not present:
        return dict.fromkeys(RELEASE_KEYS)
    if len(present) != len(RELEASE_KEYS):
        missing = sorted(set(RELEASE_KEYS) - set(present))
        raise CharacterisationError(f"{where}.{missing[0]} is missing")
    return {key: _number(record, key, where, positive=True) for key in RELEASE_KEYS}


def _array(record, key, where, length=None, ascending=False, minimum=2):
    value = _field(record, key, where)
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise CharacterisationError(f"{where}.{key} is not a list")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise CharacterisationError(f"{where}.{key} holds a value that is not a number") from None
    if array.ndim != 1 or len(array) < minimum:
        raise CharacterisationError(f"{where}.{key} needs at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise CharacterisationError(f"{where}.{key} holds a value that is not finite")
    if length is not None and len(array) != length:
        raise CharacterisationError(f"{where}.{key} has {len(array)} values, expected {length}")
    if ascending and np.any(np.diff(array) <= 0):
        raise CharacterisationError(f"{where}.{key} is not strictly ascending")
    return array


class Tuning:
    """Oscillator frequency against band code and control voltage."""

    def __init__(self, bands):
        if not bands:
            raise CharacterisationError("tuning holds no band")
        self.bands = {}
        for code, (vctrl, frequency) in bands.items():
            vctrl = np.asarray(vctrl, dtype=float)
            frequency = np.asarray(frequency, dtype=float)
            if len(vctrl) < 1 or len(vctrl) != len(frequency):
                raise CharacterisationError(f"tuning band {code} needs matching vctrl and frequency lists")
            if np.any(np.diff(vctrl) <= 0):
                raise CharacterisationError(f"tuning band {code} vctrl is not strictly ascending")
            if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
                raise CharacterisationError(f"tuning band {code} has a frequency that is not positive")
            slopes = np.gradient(frequency, vctrl) if len(vctrl) > 1 else None
            self.bands[int(code)] = (vctrl, frequency, slopes)

    @property
    def codes(self):
        return sorted(self.bands)

    def _band(self, code):
        try:
            return self.bands[int(code)]
        except KeyError:
            raise CharacterisationError(f"tuning has no band {code}") from None

    def tuned(self, code):
        """True when the band was measured at two or more voltages."""
        return self._band(code)[2] is not None

    def _tuned_band(self, code):
        band = self._band(code)
        if band[2] is None:
            raise CharacterisationError(f"tuning band {code} was measured at one voltage only")
        return band

    def frequency(self, code, vctrl):
        """Frequency in Hz, extrapolated along the end segments outside the table.

        A band measured at one voltage gives its frequency there and nowhere else.
        """
        voltages, frequencies, slopes = self._band(code)
        vctrl = np.asarray(vctrl, dtype=float)
        if slopes is None:
            if np.any(np.abs(vctrl - voltages[0]) > 1e-9):
                raise CharacterisationError(f"tuning band {code} was measured at {voltages[0]} V only")
            result = np.full(vctrl.shape, frequencies[0])
            return float(result) if result.ndim == 0 else result
        inside = np.interp(vctrl, voltages, frequencies)
        low = frequencies[0] + (vctrl - voltages[0]) * (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
        high = frequencies[-1] + (vctrl - voltages[-1]) * (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
        result = np.where(vctrl < voltages[0], low, np.where(vctrl > voltages[-1], high, inside))
        return float(result) if result.ndim == 0 else result

    def gain(self, code, vctrl):
        """Kvco in Hz/V."""
        voltages, _, slopes = self._tuned_band(code)
        result = np.interp(vctrl, voltages, slopes)
        return float(result) if np.ndim(result) == 0 else result

    def voltages(self, code, window):
        """Measured voltages inside the window, with the window's ends."""
        voltages = self._tuned_band(code)[0]
        inside = voltages[(voltages > window[0]) & (voltages < window[1])]
        return np.concatenate(([window[0]], inside, [window[1]]))

    def reach(self, code, window):
        frequencies = self.frequency(code, self.voltages(code, window))
        return float(np.min(frequencies)), float(np.max(frequencies))

    def serves(self, code, target_hz, window):
        """A band measured at one voltage only is taken for the search alone and serves no target."""
        if not self.tuned(code):
            return False
        low, high = self.reach(code, window)
        return low <= target_hz <= high

    def vctrl_for(self, code, target_hz, window=None):
        """Control voltage where the band gives the target, inside the window or the measured range."""
        if window is None:
            voltages = self._tuned_band(code)[0]
            window = (voltages[0], voltages[-1])
        grid = np.linspace(window[0], window[1], 401)
        error = self.frequency(code, grid) - target_hz
        crossing = np.nonzero(np.diff(np.sign(error)) != 0)[0]
        if error[0] == 0:
            return float(grid[0])
        if len(crossing) == 0:
            raise CharacterisationError(f"band {code} does not reach {target_hz / 1e9:.4f} GHz inside the window")
        index = crossing[0]
        return float(grid[index] - error[index] * (grid[index + 1] - grid[index]) / (error[index + 1] - error[index]))

    control_for = vctrl_for

    @classmethod
    def from_dict(cls, record):
        """The tuning table of a whole characterisation."""
        return cls.from_records(_field(record, "tuning", "characterisation"))

    @classmethod
    def from_records(cls, records, where="tuning"):
        if not isinstance(records, list) or not records:
            raise CharacterisationError(f"{where} is not a non-empty list of bands")
        bands = {}
        for index, record in enumerate(records):
            place = f"{where}[{index}]"
            code = _field(record, "code", place)
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
                raise CharacterisationError(f"{place}.code is not a band code 0 to 15: {code!r}")
            if code in bands:
                raise CharacterisationError(f"{place}.code {code} appears twice")
            vctrl = _array(record, "vctrl_v", place, ascending=True, minimum=1)
            frequency = _array(record, "frequency_hz", place, length=len(vctrl), minimum=1)
            bands[code] = (vctrl, frequency)
        return cls(bands)

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        rows = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"code", "vctrl_v", "frequency_hz"} <= set(reader.fieldnames):
                raise CharacterisationError(f"{path}: needs the columns code, vctrl_v, frequency_hz")
            for line, row in enumerate(reader, start=2):
                try:
                    code = int(row["code"])
                    point = (float(row["vctrl_v"]), float(row["frequency_hz"]))
                except (TypeError, ValueError):
                    raise CharacterisationError(f"{path}:{line}: unparsed row {row}") from None
                if not all(math.isfinite(value) for value in point):
                    raise CharacterisationError(f"{path}:{line}: value not finite")
                rows.setdefault(code, []).append(point)
        if not rows:
            raise CharacterisationError(f"{path}: no rows")
        bands = {}
        for code, points in rows.items():
            points.sort()
            bands[code] = ([point[0] for point in points], [point[1] for point in points])
        return cls(bands)


@dataclass
class Filter:
    """Passive third order: pump into C2 and R1-C1, then R3 to C3 at vctrl."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        if not (self.r1 > 0 and self.c1 > 0):
            raise CharacterisationError("filter needs positive r1 and c1")
        if self.c2 < 0 or self.r3 < 0 or self.c3 < 0:
            raise CharacterisationError("filter values must not be negative")
        if (self.r3 == 0) != (self.c3 == 0):
            raise CharacterisationError("filter needs r3 and c3 both set or both zero")
        if self.c3 > 0 and self.c2 == 0:
            raise CharacterisationError("filter with r3 and c3 needs c2")

    def state_space(self):
        """A, B, output rows for vctrl and the pump node, as (C, D) pairs."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        if c2 == 0:
            a = np.array([[0.0]])
            b = np.array([1 / c1])
            return a, b, (np.array([1.0]), r1), (np.array([1.0]), r1)
        if c3 == 0:
            a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)], [1 / (r1 * c2), -1 / (r1 * c2)]])
            b = np.array([0.0, 1 / c2])
            return a, b, (np.array([0.0, 1.0]), 0.0), (np.array([0.0, 1.0]), 0.0)
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        b = np.array([0.0, 1 / c2, 0.0])
        return a, b, (np.array([0.0, 0.0, 1.0]), 0.0), (np.array([0.0, 1.0, 0.0]), 0.0)

    def impedance(self, frequency_hz):
        """vctrl per unit pump current."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        branch = self.r1 + 1 / (s * self.c1)
        node = branch if self.c2 == 0 else 1 / (1 / branch + s * self.c2)
        if self.c3 == 0:
            return node
        tail = self.r3 + 1 / (s * self.c3)
        shunt = 1 / (1 / node + 1 / tail)
        return shunt / (1 + s * self.r3 * self.c3)

    def resistor_noise(self, frequency_hz, temp_c):
        """vctrl noise of R1 and R3 in V^2/Hz, from 4kTR and each resistor's transfer."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
        y1 = 1 / (self.r1 + 1 / (s * self.c1))
        y2 = s * self.c2
        if self.c3 == 0:
            # series source in R1 divides onto C2, and appears whole without C2
            return four_kt * self.r1 * np.abs(y1 / (y1 + y2)) ** 2
        y3 = 1 / (self.r3 + 1 / (s * self.c3))
        node_r1 = y1 / (y1 + y2 + y3)
        out_r1 = node_r1 / (1 + s * self.r3 * self.c3)
        # series source in R3 drives C3 through R3 against the rest of the network
        z_rest = 1 / (y1 + y2)
        out_r3 = (1 / (s * self.c3)) / (z_rest + self.r3 + 1 / (s * self.c3))
        return four_kt * (self.r1 * np.abs(out_r1) ** 2 + self.r3 * np.abs(out_r3) ** 2)


@dataclass
class Noise:
    pump_a2_per_hz: float
    pump_on_s: float
    filter_frequency_hz: np.ndarray
    filter_psd: np.ndarray
    vco_dbc_1mhz: float
    divider_s_rms: float
    reference_dbc_floor: float = REFERENCE_FLOOR_DBC
    # the oscillator's L(f) by offset, dBc/Hz; without it the model takes vco_dbc_1mhz on 1/f^2
    vco_offset_hz: np.ndarray = None
    vco_dbc: np.ndarray = None


def _noise(noise):
    psd = _field(noise, "filter_v2_per_hz", "noise")
    if psd is None:
        psd_frequency, psd_values = None, None
    else:
        psd_frequency = _array(psd, "frequency_hz", "noise.filter_v2_per_hz", ascending=True)
        psd_values = _array(psd, "psd", "noise.filter_v2_per_hz", length=len(psd_frequency))
        if psd_frequency[0] <= 0 or np.any(psd_values <= 0):
            raise CharacterisationError("noise.filter_v2_per_hz needs positive frequencies and values")
    floor = REFERENCE_FLOOR_DBC if "reference_dbc_floor" not in noise else _number(noise, "reference_dbc_floor", "noise")
    spectrum = _field(noise, "vco_spectrum", "noise")
    offsets = _array(spectrum, "offset_hz", "noise.vco_spectrum", ascending=True)
    levels = _array(spectrum, "dbc", "noise.vco_spectrum", length=len(offsets))
    if offsets[0] <= 0:
        raise CharacterisationError("noise.vco_spectrum needs positive offsets")
    noise_values = Noise(
        pump_a2_per_hz=_number(noise, "pump_a2_per_hz", "noise", positive=True, allow_zero=True),
        pump_on_s=_number(noise, "pump_on_s", "noise", positive=True, allow_zero=True),
        filter_frequency_hz=psd_frequency,
        filter_psd=psd_values,
        vco_dbc_1mhz=_number(noise, "vco_dbc_1mhz", "noise"),
        divider_s_rms=_number(noise, "divider_s_rms", "noise", positive=True, allow_zero=True),
        reference_dbc_floor=floor,
        vco_offset_hz=offsets,
        vco_dbc=levels,
    )
    return noise_values


@dataclass
class LoopParameters:
    reference_hz: float
    divide: int
    window_v: tuple
    vmid_v: float
    pump_vctrl_v: np.ndarray
    pump_up_a: np.ndarray
    pump_down_a: np.ndarray
    charge_error_s: np.ndarray
    charge_c: np.ndarray
    offset_s: float
    filter: Filter
    filter_ac: tuple
    first_edge_error_s: float | None
    release_latency_s: float | None
    vco_start_s: float | None
    noise: Noise
    temp_c: float = 27.0
    vdd: float = 1.2
    corner: str = "nominal"

    def __post_init__(self):
        if not self.window_v[0] < self.vmid_v < self.window_v[1]:
            raise CharacterisationError(f"vmid {self.vmid_v} V is not inside the window {self.window_v}")
        if np.any(self.pump_up_a < 0) or np.any(self.pump_down_a < 0):
            raise CharacterisationError("pump currents are magnitudes and must not be negative")
        near = np.abs(self.charge_error_s - self.offset_s) <= LOCK_SLOPE_SPAN_S
        if np.count_nonzero(near) < 2:
            raise CharacterisationError("pump_charge needs two or more points within 20 ps of the offset")
        if self.filter_ac is not None:
            # Z falls as 1/(sC) at its lowest frequency; anything else is a sign or unit slip
            frequencies, values = self.filter_ac
            scaled = values[0] * 2j * np.pi * frequencies[0]
            if not (scaled.real > 0 and abs(np.angle(scaled)) < np.radians(45)):
                raise CharacterisationError("filter_ac does not start as a capacitor (1/sC) at its lowest frequency")

    @property
    def vmid(self):
        return self.vmid_v

    @property
    def period_s(self):
        return 1 / self.reference_hz

    def pump_current(self, vnode, up):
        """Pump current magnitude at the pump's output voltage, clipped by its range."""
        currents = self.pump_up_a if up else self.pump_down_a
        return float(np.interp(vnode, self.pump_vctrl_v, currents))

    def pump_gain_a(self):
        """Net charge per cycle per second of edge offset near lock (Icp)."""
        near = np.abs(self.charge_error_s - self.offset_s) <= LOCK_SLOPE_SPAN_S
        slope, _ = np.polyfit(self.charge_error_s[near], self.charge_c[near], 1)
        return float(slope)

    def excess_charge(self, error_s):
        """Measured charge beyond what the pump's currents at vmid give over the same offset.

        Outside +-300 ps the table is extended along its end segments, where the
        pulse is long and the currents alone set the slope.
        """
        errors, charges = self.charge_error_s, self.charge_c
        if error_s < errors[0]:
            measured = charges[0] + (error_s - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        elif error_s > errors[-1]:
            measured = charges[-1] + (error_s - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        else:
            measured = float(np.interp(error_s, errors, charges))
        current = self.pump_current(self.vmid_v, up=error_s > 0)
        return float(measured - current * error_s)

    def table_offset_s(self):
        """Edge offset where the measured net charge crosses zero."""
        charge = self.charge_c
        sign = np.sign(charge)
        if np.any(charge == 0):
            return float(self.charge_error_s[np.argmin(np.abs(charge))])
        crossing = np.nonzero(np.diff(sign) != 0)[0]
        if len(crossing) == 0:
            raise CharacterisationError("pump_charge never crosses zero")
        index = crossing[np.argmin(np.abs(self.charge_error_s[crossing]))]
        x0, x1 = self.charge_error_s[index], self.charge_error_s[index + 1]
        y0, y1 = charge[index], charge[index + 1]
        return float(x0 - y0 * (x1 - x0) / (y1 - y0))

    def impedance(self, frequency_hz):
        """Loaded filter transimpedance, from the AC run where there is one."""
        if self.filter_ac is None:
            return self.filter.impedance(frequency_hz)
        frequencies, values = self.filter_ac
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if np.any(frequency_hz < frequencies[0] * (1 - 1e-9)) or np.any(frequency_hz > frequencies[-1] * (1 + 1e-9)):
            raise CharacterisationError(
                f"filter_ac covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                f"asked {np.min(frequency_hz):.3g} to {np.max(frequency_hz):.3g} Hz"
            )
        # interpolate magnitude and phase of Z*s, which are smooth in log frequency
        scaled = values * 2j * np.pi * frequencies
        log_f = np.log(frequencies)
        magnitude = np.interp(np.log(frequency_hz), log_f, np.log(np.abs(scaled)))
        phase = np.interp(np.log(frequency_hz), log_f, np.unwrap(np.angle(scaled)))
        return np.exp(magnitude + 1j * phase) / (2j * np.pi * frequency_hz)

    def filter_noise(self, frequency_hz):
        if self.noise.filter_psd is None:
            return self.filter.resistor_noise(frequency_hz, self.temp_c)
        frequencies = self.noise.filter_frequency_hz
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if np.min(frequency_hz) < frequencies[0] * (1 - 1e-9) or np.max(frequency_hz) > frequencies[-1] * (1 + 1e-9):
            raise CharacterisationError("noise.filter_v2_per_hz does not cover the integration range")
        return np.exp(np.interp(np.log(frequency_hz), np.log(frequencies), np.log(self.noise.filter_psd)))

    @classmethod
    def from_dict(cls, record):
        top = "characterisation"
        if not isinstance(record, dict):
            raise CharacterisationError("characterisation is not a table")
        reference_hz = _number(record, "reference_hz", top, positive=True)
        divide = _field(record, "divide", top)
        if isinstance(divide, bool) or not isinstance(divide, (int, float)) or divide != int(divide) or divide < 1:
            raise CharacterisationError(f"{top}.divide is not a positive integer: {divide!r}")
        window = _array(record, "window_v", top, length=2, ascending=True)
        vmid = _number(record, "vmid_v", top, positive=True)

        pump = _field(record, "pump", top)
        pump_vctrl = _array(pump, "vctrl_v", "pump", ascending=True)
        pump_up = _array(pump, "up_a", "pump", length=len(pump_vctrl))
        pump_down = _array(pump, "down_a", "pump", length=len(pump_vctrl))

        charge = _field(record, "pump_charge", top)
        error = _array(charge, "error_s", "pump_charge", ascending=True, minimum=3)
        charge_c = _array(charge, "charge_c", "pump_charge", length=len(error))

        values = _field(record, "filter", top)
        loop_filter = Filter(*(_number(values, key, "filter", positive=True) for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")))

        # an explicit null selects the lumped filter
        ac = _field(record, "filter_ac", top)
        if ac is None:
            filter_ac = None
        else:
            frequencies = _array(ac, "frequency_hz", "filter_ac", ascending=True, minimum=10)
            real = _array(ac, "z_real_ohm", "filter_ac", length=len(frequencies))
            imaginary = _array(ac, "z_imag_ohm", "filter_ac", length=len(frequencies))
            if frequencies[0] <= 0:
                raise CharacterisationError("filter_ac.frequency_hz must be positive")
            filter_ac = (frequencies, real + 1j * imaginary)

        # an explicit null leaves the noise out, for runs that need no jitter figure
        noise = _field(record, "noise", top)
        noise_values = None if noise is None else _noise(noise)

        corner = _field(record, "corner", top)
        if not isinstance(corner, str) or not corner:
            raise CharacterisationError(f"{top}.corner is not a name: {corner!r}")
        return cls(
            reference_hz=reference_hz,
            divide=int(divide),
            window_v=(float(window[0]), float(window[1])),
            vmid_v=vmid,
            pump_vctrl_v=pump_vctrl,
            pump_up_a=pump_up,
            pump_down_a=pump_down,
            charge_error_s=error,
            charge_c=charge_c,
            offset_s=_number(record, "offset_s", top),
            filter=loop_filter,
            filter_ac=filter_ac,
            **_release(record, top),
            noise=noise_values,
            temp_c=_number(record, "temp", top),
            vdd=_number(record, "vdd", top, positive=True),
            corner=corner,
        )

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(read_json(path))


def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None


def characterisation(record):
    """Loop parameters and tuning of one corner's characterisation."""
    parameters = LoopParameters.from_dict(record)
    tuning = Tuning.from_dict(record)
    return parameters, tuning


def nominal(tuning, pump_a=360e-6):
    """The plan's loop: ideal pump over +-300 ps, lumped filter, no offset."""
    window = (0.35, 0.75)
    for code in tuning.codes:
        voltages = tuning.bands[code][0]
        if voltages[0] > window[0] or voltages[-1] < window[1]:
            raise CharacterisationError(f"tuning band {code} does not cover the window {window}")
    error = np.linspace(-300e-12, 300e-12, 61)
    rail = np.array([0.0, window[0], window[1], 1.2])
    current = np.array([0.0, pump_a, pump_a, 0.0])
    return LoopParameters(
        reference_hz=200e6,
        divide=32,
        window_v=window,
        vmid_v=0.58,
        pump_vctrl_v=rail,
        pump_up_a=current.copy(),
        pump_down_a=current.copy(),
        charge_error_s=error,
        charge_c=pump_a * error,
        offset_s=0.0,
        filter=Filter(8e3, 15e-12, 0.3e-12, 8e3, 0.15e-12),
        filter_ac=None,
        first_edge_error_s=150e-12,
        release_latency_s=7e-9,
        vco_start_s=20e-9,
        noise=Noise(1e-23, 150e-12, None, None, -110.0, 0.1e-12),
    )
