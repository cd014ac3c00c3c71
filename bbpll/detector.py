# ------------------------------------------------------------------------------
# bbpll/detector.py    detector balance point and output-gate measures
# ------------------------------------------------------------------------------
import numpy as np

from bbpll import picks
from bbpll.waveform import WaveformError, _check, crossings


# ==============================================================================
# Balance point
# ==============================================================================

def balance_point(decide, early, late, tolerance):
    """Bisect the input skew at which the detector's decision flips.

    decide(skew) returns (is_late, measured_skew). It must call early at
    `early` and late at `late`. The result is the mean of the measured skews
    of the last early and late runs, which are at most `tolerance` apart in
    the bisected variable.
    """
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")

    def ask(skew):
        answer = decide(skew)
        if not isinstance(answer, tuple) or len(answer) != 2:
            raise ValueError(f"decide({skew}) gave {answer!r}, not (is_late, measured_skew)")
        is_late, measured = answer
        if not isinstance(is_late, (bool, np.bool_)) or not np.isfinite(measured):
            raise ValueError(f"decide({skew}) gave {answer!r}")
        return bool(is_late), float(measured)

    at_early, measured_early = ask(early)
    at_late, measured_late = ask(late)
    if at_early or not at_late:
        raise ValueError(f"no flip between skews {early} and {late}: "
                         f"decisions {at_early} and {at_late}")

    runs = 2
    while abs(late - early) > tolerance:
        middle = 0.5 * (early + late)
        is_late, measured = ask(middle)
        runs += 1
        if is_late:
            late, measured_late = middle, measured
        else:
            early, measured_early = middle, measured
    return 0.5 * (measured_early + measured_late), runs


def decisions(time, value, edges, vdd, settle, margin=0.1):
    """Level of a decision output after each clock edge, checked for stability.

    From `settle` after each edge to the next edge (or the end of the record)
    the output must stay within margin*vdd of one rail. Returns a list of
    bools, one per edge that has a full window.
    """
    time, value = _check(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise WaveformError("no clock edges")
    stops = np.append(edges[1:], time[-1])
    levels = []
    for edge, stop in zip(edges, stops):
        start = edge + settle
        if start >= stop or start < time[0]:
            raise WaveformError(f"no stable window after the edge at {edge:.4g} s")
        inside = value[(time >= start) & (time <= stop)]
        if inside.size == 0:
            raise WaveformError(f"no samples after the edge at {edge:.4g} s")
        if np.all(inside > (1 - margin) * vdd):
            levels.append(True)
        elif np.all(inside < margin * vdd):
            levels.append(False)
        else:
            raise WaveformError(f"output not stable from {start:.4g} s to {stop:.4g} s "
                                f"(range {inside.min():.3f} to {inside.max():.3f} V)")
    return levels


def _entry(time, value, index, level):
    """Crossing of level between samples index and index + 1."""
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transition(time, value, start, stop, vdd, margin=0.1):
    """When a decision output leaves its old rail and settles at its new one.

    Judged from start (the clock edge) to stop. The output must end within
    margin*vdd of a rail. Returns (left, settled, high): the time after start
    at which it first left the band of the rail it held at start, the time
    after start at which it last entered the band of its final rail, and
    whether that rail is vdd. left and settled are None when the output never
    left its rail.
    """
    time, value = _check(time, value)
    if not vdd > 0 or not 0 < margin < 0.5:
        raise WaveformError("vdd must be positive and margin between 0 and 0.5")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"too few samples from {start:.4g} to {stop:.4g} s")
    time, value = time[inside], value[inside]
    high_level, low_level = (1 - margin) * vdd, margin * vdd

    if value[-1] > high_level:
        high, outside = True, value <= high_level
    elif value[-1] < low_level:
        high, outside = False, value >= low_level
    else:
        raise WaveformError(f"output at {value[-1]:.3f} V, not at a rail, at {time[-1]:.4g} s")
    if not np.any(outside):
        return None, None, high
    last = np.nonzero(outside)[0][-1]
    settled = _entry(time, value, last, high_level if high else low_level) - start

    # The first departure from the band held at the edge, or the edge itself
    # when the output sat between the bands there.
    if value[0] > high_level:
        away = np.nonzero(value <= high_level)[0]
        left = _entry(time, value, away[0] - 1, high_level) - start
    elif value[0] < low_level:
        away = np.nonzero(value >= low_level)[0]
        left = _entry(time, value, away[0] - 1, low_level) - start
    else:
        left = 0.0
    return left, settled, high


# ==============================================================================
# Gated clock
# ==============================================================================

def glitches(time, value, vdd, period, fraction=0.4, runt=0.2):
    """Count pulses, high or low, narrower than fraction*period, and runts.

    Widths are taken at vdd/2. A runt is an excursion that leaves the band
    within runt*vdd of one rail and returns without crossing vdd/2. Partial
    pulses at the ends of the record are not counted.
    """
    time, value = _check(time, value)
    if not period > 0 or not vdd > 0:
        raise WaveformError("period and vdd must be positive")
    shortest = fraction * period
    rises = crossings(time, value, vdd / 2, "rise")
    falls = crossings(time, value, vdd / 2, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    narrow = int(np.count_nonzero(np.diff(edges) < shortest))
    return narrow + _runts(time, value, vdd, runt)


def _runts(time, value, vdd, runt):
    low_band, high_band, middle = runt * vdd, (1 - runt) * vdd, vdd / 2
    count = 0
    side = None
    settled = excursion = False
    for level in value:
        now = "high" if level > middle else "low"
        if now != side:
            side, settled, excursion = now, False, False
        in_band = level < low_band if side == "low" else level > high_band
        if in_band:
            if excursion:
                count += 1
            settled, excursion = True, False
        elif settled:
            excursion = True
    return count


def smallest_swing(time, value, period, start, stop):
    """Smallest peak-to-peak value over whole periods between start and stop."""
    time, value = _check(time, value)
    if not period > 0 or stop - start < period:
        raise WaveformError("window shorter than one period")
    swings = []
    begin = start
    while begin + period <= stop * (1 + 1e-9):
        inside = value[(time >= begin) & (time <= begin + period)]
        if inside.size < 4:
            raise WaveformError(f"too few samples in the period at {begin:.4g} s")
        swings.append(inside.max() - inside.min())
        begin += period
    return float(picks.smallest(swings, "swings"))


# ==============================================================================
# Gate opening and closing
# ==============================================================================
# The enable is retimed by two flops on the falling clock edge, so a pulse
# follows an enable edge by 1.5 to 2.5 periods. The gate counts as open from
# 1.5 periods after en rises to 3 periods after it falls.

OPENING = 1.5
CLOSING = 3.0


def _excursions(value, level):
    above = np.asarray(value) > level
    if above.size == 0:
        return 0
    return int(np.count_nonzero(above[1:] & ~above[:-1]) + bool(above[0]))


def gate_errors(time, out, en_rises, en_falls, vdd, period, power_up=2.5, aperture=0.25):
    """Output edges while the gate is closed and wrong pulse counts while it is open.

    en_rises and en_falls are the enable crossings, en low at the start. A
    closed span holds no excursion above 10% of vdd. An enable high for L
    holds between floor(L/period - aperture) and ceil(L/period + aperture)
    pulses, where aperture (in periods) covers the flop's setup and the
    difference between its rising and falling data. The first power_up
    periods are not judged, because the flops have no reset and the first
    two clock periods run with en low.
    """
    time, out = _check(time, out)
    rises = np.asarray(en_rises, dtype=float)
    falls = np.asarray(en_falls, dtype=float)
    if not period > 0 or not vdd > 0:
        raise WaveformError("period and vdd must be positive")
    if rises.ndim != 1 or rises.size == 0 or rises.shape != falls.shape:
        raise WaveformError(f"need as many en rises as falls, got {rises.size} and {falls.size}")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise WaveformError("en edges must be finite")
    order = np.empty(2 * rises.size)
    order[0::2], order[1::2] = rises, falls
    if np.any(np.diff(order) <= 0):
        raise WaveformError("en edges must alternate, rise first")
    if order[0] < time[0] + power_up * period or order[-1] > time[-1]:
        raise WaveformError("en edges lie outside the judged record")

    closed = [(time[0] + power_up * period, rises[0] + OPENING * period)]
    closed += [(fall + CLOSING * period, rise + OPENING * period) for fall, rise in zip(falls[:-1], rises[1:])]
    closed.append((falls[-1] + CLOSING * period, time[-1]))
    disabled = 0
    for begin, end in closed:
        inside = (time >= begin) & (time <= end)
        disabled += _excursions(out[inside], 0.1 * vdd)

    edges = crossings(time, out, vdd / 2, "rise")
    wrong = 0
    pulses = []
    for rise, fall in zip(rises, falls):
        count = int(np.count_nonzero((edges >= rise + OPENING * period) & (edges < fall + CLOSING * period)))
        length = (fall - rise) / period
        fewest = int(np.floor(length - aperture))
        most = int(np.ceil(length + aperture))
        wrong += max(0, fewest - count, count - most)
        pulses.append(count)
    return dict(disabled_edges=disabled, count_errors=wrong, pulses=int(sum(pulses)))


def gate_glitches(time, enable, out, vdd, period, power_up=2.5):
    """Glitch figure of the gated clock: short pulses and runts, edges while
    closed and wrong pulse counts while open, with each part."""
    time, enable = _check(time, enable)
    rises = crossings(time, enable, vdd / 2, "rise")
    falls = crossings(time, enable, vdd / 2, "fall")
    short = glitches(time, out, vdd, period)
    parts = gate_errors(time, out, rises, falls, vdd, period, power_up)
    parts["short_pulses"] = short
    parts["en_rises"], parts["en_falls"] = int(rises.size), int(falls.size)
    parts["glitches"] = short + parts["disabled_edges"] + parts["count_errors"]
    return parts
