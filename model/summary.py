"""Loop figures of one corner from its block characterisation."""

from model.loop import band_sweep
from model.noise import SOURCES, jitter
from model.parameters import characterisation
from model.timing import cold_start, relock, search_band

ESTIMATED_FIGURES = ("jitter_rms_ps",) + tuple(f"jitter_share_{source}_pct" for source in SOURCES)
JITTER_TARGET_HZ = 6.4e9


def loop_figures(parameters, tuning):
    serving, points = band_sweep(parameters, tuning)
    narrow = min(points, key=lambda point: point.figures.bandwidth_hz)
    wide = max(points, key=lambda point: point.figures.bandwidth_hz)
    margin = min(points, key=lambda point: point.figures.phase_margin_deg)
    codes = sorted({code for codes in serving.values() for code in codes})
    figures = {
        "bw_min_mhz": narrow.figures.bandwidth_hz / 1e6,
        "bw_max_mhz": wide.figures.bandwidth_hz / 1e6,
        "pm_min_deg": margin.figures.phase_margin_deg,
        "bw_min_code": narrow.code,
        "bw_min_vctrl_v": narrow.vctrl_v,
        "bw_max_code": wide.code,
        "bw_max_vctrl_v": wide.vctrl_v,
        "pm_min_code": margin.code,
        "pm_min_vctrl_v": margin.vctrl_v,
        "kvco_min_mhz_per_v": min(point.kvco_hz_per_v for point in points) / 1e6,
        "kvco_max_mhz_per_v": max(point.kvco_hz_per_v for point in points) / 1e6,
        "pump_gain_ua": parameters.pump_gain_a() * 1e6,
        "serving_bands": len(codes),
        "serving_code_min": codes[0],
        "serving_code_max": codes[-1],
    }
    for target, target_codes in serving.items():
        figures[f"serving_bands_{target / 1e6:.0f}mhz"] = len(target_codes)
    return figures


def timing_figures(parameters, tuning, search=None):
    starts = cold_start(parameters, tuning, search=search)
    worst_start = max(starts, key=lambda start: start.lock_s)
    codes = {start.target_hz: start.code for start in starts}
    cleared = relock(parameters, tuning, codes)
    stale = relock(parameters, tuning, codes, pfd_states=(1, -1))
    worst_relock = max(cleared, key=lambda case: case.relock_s)
    worst_stale = max(stale, key=lambda case: case.relock_s)
    return {
        "cold_lock_us": worst_start.lock_s * 1e6,
        "cold_lock_target_ghz": worst_start.target_hz / 1e9,
        "cold_lock_code": worst_start.code,
        "cold_acquire_us": max(start.acquire_s for start in starts) * 1e6,
        "search_windows_max": max(start.windows for start in starts),
        "relock_us": worst_relock.relock_s * 1e6,
        "relock_target_ghz": worst_relock.target_hz / 1e9,
        "relock_start_ps": worst_relock.phase_start_s * 1e12,
        "wake_error_max_pct": max(abs(case.wake_error) for case in cleared) * 100,
        "relock_stale_pfd_us": worst_stale.relock_s * 1e6,
    }, codes


def jitter_point(parameters, tuning, search=None):
    """Band code, vctrl and Kvco (Hz/V) at which the jitter is judged.

    The band is the one the cold start's band search takes for 6.4 GHz, and vctrl
    is where that band gives 6.4 GHz inside the pump window.
    """
    code = search_band(parameters, tuning, JITTER_TARGET_HZ, search).code
    vctrl = tuning.vctrl_for(code, JITTER_TARGET_HZ, parameters.window_v)
    return code, vctrl, tuning.gain(code, vctrl)


def noise_figures(parameters, tuning, search=None):
    code, vctrl, kvco = jitter_point(parameters, tuning, search)
    seconds, shares = jitter(parameters, kvco, JITTER_TARGET_HZ)
    figures = {"jitter_rms_ps": seconds * 1e12, "jitter_code": code, "jitter_vctrl_v": vctrl}
    for source in SOURCES:
        figures[f"jitter_share_{source}_pct"] = shares[source] * 100
    return figures


def figures(record, search=None):
    """Loop figures of one corner. Jitter and its shares are estimates (ESTIMATED_FIGURES)."""
    parameters, tuning = characterisation(record)
    result = loop_figures(parameters, tuning)
    timing, _ = timing_figures(parameters, tuning, search)
    result.update(timing)
    result.update(noise_figures(parameters, tuning, search))
    result["offset_table_ps"] = parameters.table_offset_s() * 1e12
    return result


