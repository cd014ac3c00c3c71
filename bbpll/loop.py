# ------------------------------------------------------------------------------
# bbpll/loop.py    loop figures from a closed-loop transient
# ------------------------------------------------------------------------------
import numpy as np

from .waveform import WaveformError, crossings


def cycle_offsets(ref_edges, feedback_edges, period):
    """Feedback edge minus the reference edge it belongs to, one per reference edge.

    The feedback edge taken is the nearest one within half a reference period.
    A reference edge with none is reported as nan. Positive means late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if ref_edges.size == 0:
        raise WaveformError("no reference edges")
    offsets = np.full(ref_edges.size, np.nan)
    for k, edge in enumerate(ref_edges):
        near = feedback_edges[np.abs(feedback_edges - edge) < period / 2]
        if near.size:
            offsets[k] = near[np.argmin(np.abs(near - edge))] - edge
    return offsets


def count_errors(feedback_edges, dco_edges, modulus):
    """Feedback periods whose count of DCO rising edges differs from the modulus."""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if feedback_edges.size < 2:
        raise WaveformError("fewer than two feedback edges")
    counts = [np.count_nonzero((dco_edges >= a) & (dco_edges < b))
              for a, b in zip(feedback_edges[:-1], feedback_edges[1:])]
    return int(sum(count != modulus for count in counts)), counts


def sign_errors(offsets, decisions, codes, dead_zone):
    """Cycles where the detector or the fine code moved the wrong way.

    offsets: feedback minus reference per cycle (positive = late);
    decisions: the detector's late output after each reference edge (1 = late);
    codes: the fine code during each cycle.
    A late feedback edge needs late = 1, and a fine code in the next cycle
    that did not fall, because the logic reads late at the next reference
    edge and updates the code there. Cycles with |offset| inside the dead zone
    are not judged.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    codes = np.asarray(codes, dtype=float)
    if not (offsets.size == decisions.size == codes.size) or offsets.size < 3:
        raise WaveformError("offsets, decisions and codes need equal lengths of at least 3")
    if np.any((decisions != 0) & (decisions != 1)):
        raise WaveformError("decisions must be 0 or 1")
    errors = 0
    for k in range(offsets.size - 1):
        if np.isnan(offsets[k]) or abs(offsets[k]) <= dead_zone:
            continue
        late = offsets[k] > 0
        if bool(decisions[k]) != late:
            errors += 1
            continue
        step = codes[k + 1] - codes[k]
        if (late and step < 0) or (not late and step > 0):
            errors += 1
    return errors


def decode(levels, threshold):
    """Bus value from bit voltages, most significant bit first, one row a sample."""
    bits = np.asarray(levels, dtype=float) > threshold
    weights = 2 ** np.arange(bits.shape[-1] - 1, -1, -1)
    return bits.astype(int) @ weights


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the supply's current, by trapezoids."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise WaveformError("no samples in the power window")
    return float(vdd * abs(np.trapezoid(current[inside], time[inside])) / (time[inside][-1] - time[inside][0]))


def sample_at(time, value, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def rising(time, value, level):
    return crossings(time, value, level, "rise")
