# ------------------------------------------------------------------------------
# bbpll/waveform.py    edges, periods and duty of simulated clocks
# ------------------------------------------------------------------------------
import numpy as np


class WaveformError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be 1-D arrays of equal length, at least 2 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveformError(f"unknown edge {edge!r}")
    time, value = _check(time, value)
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, edge="rise"):
    """Intervals between successive edges of one kind."""
    return np.diff(crossings(time, value, level, edge))


def frequency(time, value, level, skip=1):
    """Mean frequency from the rising edges, after dropping the first skip periods."""
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 2:
        raise WaveformError("fewer than two rising edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level):
    """Mean high time over mean period, from whole periods only."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise WaveformError("too few edges to measure a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveformError("a period holds no single falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def edges_between(edges, starts):
    """How many edges fall in each interval [starts[k], starts[k+1])."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2:
        raise WaveformError("need at least two interval bounds")
    return np.array([np.count_nonzero((edges >= a) & (edges < b)) for a, b in zip(starts[:-1], starts[1:])])


def pulse_widths(time, value, level):
    """Widths of high pulses and of low gaps between them, each as a list of (start, width)."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    high = [(r, falls[falls > r][0] - r) for r in rises if np.any(falls > r)]
    low = [(f, rises[rises > f][0] - f) for f in falls if np.any(rises > f)]
    return high, low


def nearest_offsets(reference, feedback):
    """For each reference edge, feedback edge time minus reference edge time, nearest feedback edge.

    A positive offset means the feedback edge lags the reference.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("no edges to compare")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    pick = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return pick - reference
