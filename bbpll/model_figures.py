# ------------------------------------------------------------------------------
# bbpll/model_figures.py    cold start, gating and gear shift figures
# ------------------------------------------------------------------------------
import numpy as np

PULSE_FRACTION = 0.4
PERIOD_FRACTION = 0.9
RATE_WINDOW = 64


class FigureError(ValueError):
    pass


def _times(name, values):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"{name} must be a list of times") from None
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise FigureError(f"{name} must be a 1-D list of finite times")
    if np.any(np.diff(times) <= 0):
        raise FigureError(f"{name} must be strictly increasing")
    return times


def _flag(times, states):
    times = _times("flag times", times)
    try:
        states = np.asarray(states, dtype=int)
    except (TypeError, ValueError):
        raise FigureError("flag states must be integers") from None
    if states.shape != times.shape or times.size == 0:
        raise FigureError("flag times and states must be non-empty and of equal length")
    if np.any((states != 0) & (states != 1) & (states != -1)):
        raise FigureError("flag states must be 0, 1 or -1 (unknown)")
    return times, states


# ==============================================================================
# Lock time
# ==============================================================================

def lock_time(times, states, reset_release, run_end):
    """Time from reset release to the first rise of the lock flag after it.

    Returns (seconds, locked). A flag that never rises gives the run's length
    from reset release and locked = False.
    """
    times, states = _flag(times, states)
    if not (run_end > reset_release):
        raise FigureError("the run ends before reset release")
    after = times >= reset_release
    before = states[~after][-1] if np.any(~after) else 0
    if before == 1:
        raise FigureError("lock is already high at reset release")
    rises = times[after][states[after] == 1]
    rises = rises[rises <= run_end]
    if rises.size == 0:
        return float(run_end - reset_release), False
    return float(rises[0] - reset_release), True


def worst(values):
    """Largest figure and its index; a list with no value fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FigureError("no finite figures to take the worst of")
    index = int(np.argmax(values))
    return float(values[index]), index


# ==============================================================================
# Output gating and gear shift
# ==============================================================================

def edges_before(edges, instant):
    """Rising output edges before the instant."""
    edges = _times("output edges", edges)
    return int(np.count_nonzero(edges < instant))


def glitches(rises, falls, period):
    """Output pulses (high or low) narrower than PULSE_FRACTION of the DCO
    period, plus rise-to-rise periods shorter than PERIOD_FRACTION of nominal.

    Edges must alternate. The first and last partial pulses are not judged,
    since the record cuts them.
    """
    rises, falls = _times("rising edges", rises), _times("falling edges", falls)
    if not period > 0:
        raise FigureError("period must be positive")
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, dtype=int), np.zeros(falls.size, dtype=int)])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(np.diff(edges) <= 0) or np.any(kinds[1:] == kinds[:-1]):
        raise FigureError("rising and falling edges do not alternate")
    narrow = int(np.count_nonzero(np.diff(edges) < PULSE_FRACTION * period))
    short = int(np.count_nonzero(np.diff(rises) < PERIOD_FRACTION * period))
    return dict(narrow=narrow, short=short, total=narrow + short)


# ==============================================================================
# Feedback rate after lock
# ==============================================================================

def feedback_rate_error(feedback, ref_edges, first, cycles=RATE_WINDOW):
    """Feedback edges counted over `cycles` reference periods from reference
    edge `first`, less `cycles`. Each window bound lies half a period before
    its reference edge, so a feedback edge near its reference edge is counted
    once."""
    feedback = _times("feedback edges", feedback)
    ref_edges = _times("reference edges", ref_edges)
    if first < 1 or first + cycles >= ref_edges.size:
        raise FigureError(f"the run holds no {cycles}-cycle window from reference edge {first}")
    start = 0.5 * (ref_edges[first - 1] + ref_edges[first])
    stop = 0.5 * (ref_edges[first + cycles - 1] + ref_edges[first + cycles])
    return int(np.count_nonzero((feedback >= start) & (feedback < stop))) - cycles
