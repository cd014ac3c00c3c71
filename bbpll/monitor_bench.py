# ------------------------------------------------------------------------------
# bbpll/monitor_bench.py    monitor transfer, INL and trim tables
# ------------------------------------------------------------------------------
import math
import re

import numpy as np

from .waveform import WaveformError, crossings

TRIM_CODES = 64
BIT_CODES  = (0, 32, 63)    # the top bit is the largest step of a ring
CODE_TOP   = 127


class MonitorBenchError(ValueError):
    pass


def _array(values, what, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MonitorBenchError(f"{what}: not numbers") from None
    if array.ndim != 1 or array.size == 0 or (size is not None and array.size != size):
        raise MonitorBenchError(f"{what}: expected a list of {size or 'some'} numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MonitorBenchError(f"{what}: holds a value that is not finite")
    return array


# ==============================================================================
# Ring periods over trim codes
# ==============================================================================

def segment_periods(time, value, level, windows, least=3):
    """Mean period from the rising edges inside each (begin, end) window."""
    edges = crossings(time, value, level, "rise")
    periods = []
    for begin, end in windows:
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < least:
            raise WaveformError(f"{inside.size} rising edges between {begin * 1e9:.2f} and "
                                f"{end * 1e9:.2f} ns, needs {least}")
        periods.append(float((inside[-1] - inside[0]) / (inside.size - 1)))
    return periods


def trim_table(measured):
    """Period of a ring at every trim code, from periods measured at some codes.

    measured maps code to period and must hold codes 0 and 63. Codes between
    measured ones are interpolated on a straight line, and measured codes
    keep their own periods.
    """
    if not isinstance(measured, dict):
        raise MonitorBenchError(f"expected a code-to-period map, got {measured!r}")
    missing = [code for code in BIT_CODES if code not in measured]
    if missing:
        raise MonitorBenchError(f"periods missing at trim codes {missing}")
    for code, period in measured.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
            raise MonitorBenchError(f"trim code {code!r} outside 0 to {TRIM_CODES - 1}")
        if isinstance(period, bool) or not (isinstance(period, (int, float, np.floating))
                                            and math.isfinite(period) and period > 0):
            raise MonitorBenchError(f"period {period!r} at code {code} is not a positive number")
    if not measured[TRIM_CODES - 1] > measured[0]:
        raise MonitorBenchError("the ring does not slow with its trim code")
    codes = sorted(measured)
    return [float(value) for value in np.interp(np.arange(TRIM_CODES), codes, [measured[code] for code in codes])]


def table_text(interval, table_a, table_b):
    """Ring table for the trim-search testbench, periods and interval in ps."""
    table_a = _array(table_a, "ring A periods", TRIM_CODES)
    table_b = _array(table_b, "ring B periods", TRIM_CODES)
    if not (math.isfinite(interval) and interval > 0):
        raise MonitorBenchError(f"calibration interval {interval!r} must be positive")
    lines = [f"{interval * 1e12:.4f}"]
    lines += [f"{code} {a * 1e12:.4f} {b * 1e12:.4f}" for code, (a, b) in enumerate(zip(table_a, table_b))]
    return "\n".join(lines) + "\n"


_SEARCH = re.compile(r"^(trim_found|trim_a|trim_b|cal_code|conversions)\s*=\s*(-?\d+)\s*$", re.M)
_LOAD = re.compile(r"^load trim_a (\d+) trim_b (\d+) laps (-?\d+)\s*$", re.M)


def search_result(text):
    """Outcome of the trim-search testbench from its printout."""
    if not isinstance(text, str):
        raise MonitorBenchError("search output must be text")
    if re.search(r"(?m)^error:", text):
        raise MonitorBenchError("search testbench: " + re.search(r"(?m)^error:.*$", text).group(0))
    values = {key: int(value) for key, value in _SEARCH.findall(text)}
    missing = {"trim_found", "trim_a", "trim_b", "cal_code", "conversions"} - set(values)
    if missing:
        raise MonitorBenchError(f"search output lacks {sorted(missing)}")
    loads = [(int(a), int(b), int(laps)) for a, b, laps in _LOAD.findall(text)]
    if values["conversions"] and not loads:
        raise MonitorBenchError("search output lists no conversion")
    values["found"] = values.pop("trim_found") == 1
    values["loads"] = loads
    return values


# ==============================================================================
# Vernier transfer from lap edges
# ==============================================================================

def lap_lags(edges_a, edges_b, start, stop):
    """Ring B's n-th rising edge after stop less ring A's n-th after start.

    Both edge times are taken from their own trigger, so the lags do not
    depend on the interval of the run. They fall by one LSB a lap.
    """
    edges_a = _array(edges_a, "ring A edges")
    edges_b = _array(edges_b, "ring B edges")
    edges_a = edges_a[edges_a > start]
    edges_b = edges_b[edges_b > stop]
    laps = min(edges_a.size, edges_b.size)
    if laps < 3:
        raise MonitorBenchError(f"only {laps} laps of both rings after their triggers")
    return (edges_b[:laps] - stop) - (edges_a[:laps] - start)


def lap_lsb(lags, first, last):
    """LSB: minus the least-squares slope of the lags over laps first to last."""
    lags = _array(lags, "lags")
    if not (0 <= first < last < lags.size):
        raise MonitorBenchError(f"laps {first} to {last} outside the {lags.size} laps measured")
    laps = np.arange(first, last + 1)
    slope = np.polyfit(laps, lags[first:last + 1], 1)[0]
    if not -slope > 0:
        raise MonitorBenchError(f"lags do not fall from lap to lap (slope {slope:.3e})")
    return float(-slope)


def decision_threshold(lags, edges_a, start, done_time, interval):
    """Lag at which the arbiter decides, from the lap whose ring A edge raised done.

    The conversion of interval ends at the first ring A edge where
    interval + lag <= threshold, so the threshold lies between the lags of
    the deciding lap and the one before it. The midpoint is returned with the
    deciding lap.
    """
    lags = _array(lags, "lags")
    edges_a = _array(edges_a, "ring A edges")
    edges_a = edges_a[edges_a > start]
    before = np.nonzero(edges_a < done_time)[0]
    if before.size == 0:
        raise MonitorBenchError("done rose before the first edge of ring A")
    lap = int(before[-1])
    if not 1 <= lap < lags.size:
        raise MonitorBenchError(f"deciding lap {lap} outside the {lags.size} laps measured")
    return float(interval + (lags[lap] + lags[lap - 1]) / 2), lap


def model_offset(lags, threshold, skip=2):
    """Offset to take from the interval for a vernier model with ideal rings.

    The model's ring B edge passes ring A's when interval - (n + 1/2) LSB
    reaches zero. The transistor's conversion ends when interval + lag
    reaches the threshold, with lags on a line of intercept u0 and slope
    -LSB after the first laps, so the model converts interval - offset with
    offset = threshold - u0 - LSB / 2.
    """
    lags = _array(lags, "lags")
    if lags.size < skip + 3:
        raise MonitorBenchError(f"{lags.size} laps are too few for a line")
    laps = np.arange(skip, lags.size)
    slope, intercept = np.polyfit(laps, lags[skip:], 1)
    if not -slope > 0:
        raise MonitorBenchError("lags do not fall from lap to lap")
    return float(threshold - intercept + slope / 2)


def fractional_lap(lags, interval, threshold):
    """Continuous code: the lap at which interval + lag reaches the threshold."""
    lags = _array(lags, "lags")
    target = threshold - interval
    if np.any(np.diff(lags) >= 0):
        raise MonitorBenchError("lags must fall at every lap")
    if not lags[-1] <= target <= lags[0]:
        raise MonitorBenchError(f"interval {interval * 1e12:.2f} ps is outside the laps measured")
    # lags fall, so reverse both for np.interp
    return float(np.interp(target, lags[::-1], np.arange(lags.size)[::-1]))


def whole_lap(lags, interval, threshold):
    """Lap at which a conversion of interval ends, None past the laps measured."""
    lags = _array(lags, "lags")
    ended = np.nonzero(interval + lags <= threshold)[0]
    return int(ended[0]) if ended.size else None


def inl(skews, intervals, interval_cal, lags, threshold, lsb):
    """INL in LSB at each skew after offset calibration, against lsb.

    The calibrated value of a skew is its continuous code less the continuous
    code of the calibration interval, and the ideal value is the skew over the
    LSB. Continuous codes leave out the quantisation of one conversion.
    """
    skews = _array(skews, "skews")
    intervals = _array(intervals, "intervals", skews.size)
    if not (math.isfinite(lsb) and lsb > 0):
        raise MonitorBenchError(f"LSB must be positive, got {lsb!r}")
    offset = fractional_lap(lags, interval_cal, threshold)
    values = np.array([fractional_lap(lags, interval, threshold) for interval in intervals]) - offset
    return values - skews / lsb


def code_span(lags, intervals, interval_cal, threshold, cal_code):
    """Smallest and largest counter code over the intervals.

    Codes are the calibration code moved by the laps between the calibration
    conversion and each interval's. A conversion that does not end within
    the laps measured fails.
    """
    lap_cal = whole_lap(lags, interval_cal, threshold)
    laps = [whole_lap(lags, interval, threshold) for interval in _array(intervals, "intervals")]
    if lap_cal is None or any(lap is None for lap in laps):
        raise MonitorBenchError("a conversion does not end within the laps measured")
    codes = [cal_code + lap - lap_cal for lap in laps]
    return min(codes), max(codes)


# ==============================================================================
# Lap counter hold
# ==============================================================================

def hold_time(time, bits, done, vdd, settle=2e-9):
    """Code read settle after done, and how long every bit keeps its level.

    bits are the bit voltages, most significant first. A one is lost below
    70 % of vdd and a zero above 30 %. A code that holds to the end of the
    run reports the whole run after done, with full set.
    """
    time = _array(time, "time")
    if np.any(np.diff(time) < 0):
        raise MonitorBenchError("time is not monotonic")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MonitorBenchError(f"vdd must be positive, got {vdd!r}")
    if not bits:
        raise MonitorBenchError("no bits to watch")
    read = int(np.searchsorted(time, done + settle))
    if read >= time.size:
        raise MonitorBenchError("the run ends before the code settles")
    code, lost = 0, time[-1]
    for bit in bits:
        bit = _array(bit, "bit", time.size)
        high = bit[read] > vdd / 2
        code = 2 * code + int(high)
        bad = np.nonzero((bit[read:] < 0.7 * vdd) if high else (bit[read:] > 0.3 * vdd))[0]
        if bad.size:
            lost = min(lost, time[read + bad[0]])
    return dict(code=code, hold_ns=float(lost - done) * 1e9, full=bool(lost == time[-1]))


# ==============================================================================
# Seeds
# ==============================================================================

def worst_magnitude(values, what="values"):
    """Largest magnitude of a non-empty list of finite numbers."""
    array = _array(values, what)
    return float(np.max(np.abs(array)))


def worst_seed(results):
    """Worst INL magnitude over seeds and the seed that gave it.

    results maps seed to its INL magnitude, or to None for a seed whose
    calibration failed. Any failed seed makes the row fail, so it is
    reported and raised rather than left out.
    """
    if not isinstance(results, dict) or not results:
        raise MonitorBenchError(f"expected a seed-to-INL map, got {results!r}")
    failed = sorted(seed for seed, value in results.items() if value is None)
    if failed:
        raise MonitorBenchError(f"seeds {failed} did not calibrate")
    values = {seed: worst_magnitude([value], f"seed {seed}") for seed, value in results.items()}
    seed = max(values, key=values.get)
    return values[seed], seed
