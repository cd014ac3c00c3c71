# ------------------------------------------------------------------------------
# bbpll/loop.py    loop figures from a closed-loop transient
# ------------------------------------------------------------------------------
import math

import numpy as np

from .waveform import WaveformError, crossings

# ==============================================================================
# Lock rule limits
# ==============================================================================
# The error is judged over the final LOCK_JUDGED reference cycles, the code
# over the whole run. The tracking gear's own limit cycle is a sawtooth of
# about 10 ps that can show a trend of up to 19 ps over eight cycles in the
# loop model, so the growth limit is set at a drift of 3 ps a cycle.

LOCK_JUDGED        = 8       # cycles
LOCK_PEAK_PS       = 25.0    # largest |error|
LOCK_SPREAD_PS     = 24.0    # largest minus smallest error
LOCK_GROWTH_PS     = 24.0    # |linear trend| across the window
LOCK_CODE_MOVES    = 2       # fine code changes in the run
LOCK_PERIOD_CHECKS = 2       # code steps whose feedback period was checked
SIGN_SIDE_CYCLES   = 4       # cycles the sign check must judge on each side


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


def sign_check(offsets, decisions, codes, dead_zone):
    """Cycles where the detector or the code moved the wrong way, and the cycles judged on each side.

    offsets: feedback minus reference per cycle in ps (positive = late);
    decisions: the detector's late output after each reference edge (1 = late);
    codes: the code word during each cycle.
    A late feedback edge needs late = 1 and a code in the next cycle that did
    not fall, because the logic reads late at the next reference edge and
    updates the code there. An early edge needs the opposite. Only cycles
    with an offset above the dead zone (late) or below minus the dead zone
    (early) are judged, and the last cycle is not, because its next code is
    not in the record. Returns the wrong cycles and the counts of early and
    late cycles judged.
    """
    offsets = np.asarray(offsets, dtype=float)
    raw = np.asarray(decisions)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or not (offsets.shape == raw.shape == codes.shape) or offsets.size < 3:
        raise WaveformError("offsets, decisions and codes need equal 1-D lengths of at least 3")
    if not np.all(np.isin(raw, (0, 1))):
        raise WaveformError("decisions must be 0 or 1")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise WaveformError("an offset or a code is missing or not finite")
    try:
        dead_zone = float(dead_zone)
    except (TypeError, ValueError):
        raise WaveformError(f"dead zone {dead_zone!r} is not a number") from None
    if not (math.isfinite(dead_zone) and dead_zone >= 0):
        raise WaveformError("the dead zone must be finite and not negative")
    decisions = raw.astype(int)

    wrong, early, late = [], 0, 0
    for k in range(offsets.size - 1):
        if abs(offsets[k]) <= dead_zone:
            continue
        is_late = offsets[k] > 0
        late += is_late
        early += not is_late
        step = codes[k + 1] - codes[k]
        if bool(decisions[k]) != is_late or (is_late and step < 0) or (not is_late and step > 0):
            wrong.append(k)
    return dict(wrong=wrong, early=early, late=late)


def sign_errors(offsets, decisions, codes, dead_zone):
    """Count of cycles where the detector or the code moved the wrong way (see sign_check)."""
    return len(sign_check(offsets, decisions, codes, dead_zone)["wrong"])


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


def nearest_band(frequencies, target):
    """Band whose frequency at mid fine code lies nearest target, by ratio.

    frequencies maps band code to Hz. A tie goes to the lower band.
    """
    if not frequencies:
        raise WaveformError("no band frequencies to pick from")
    for band, frequency in frequencies.items():
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
            raise WaveformError(f"band {band}: frequency {frequency!r} is not finite and positive")
    if not target > 0:
        raise WaveformError("target frequency must be positive")
    return min(sorted(frequencies), key=lambda band: abs(math.log(frequencies[band] / target)))


# ==============================================================================
# Lock rule
# ==============================================================================

def feedback_periods(ref_edges, errors):
    """Feedback period that starts in each cycle, from the reference edges and the errors (s)."""
    edges = np.asarray(ref_edges, dtype=float) + np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise WaveformError("need two feedback edges or more for a period")
    return np.diff(edges)


def period_checks(fine, periods, band=None):
    """Code steps checked against the feedback period, and those that moved it the wrong way.

    The logic updates the code just after reference edge k, and the new code
    reaches the DCO about 195 ps after the DCO edge that starts periods[k],
    so periods[k] runs its first DCO cycle or two at fine[k - 1] and the rest
    at fine[k]. Its change from periods[k - 1] holds the step at k and a
    share of the step at k - 1. A higher code must give a shorter period.

    A step is checked only when the step before it was zero or went the same
    way, because both shares then move the period the same way whatever the
    share is. A step right after one the other way is left out, because a
    small drop after a much larger rise can shorten the period. Skipping
    every step that follows a move would leave nothing to check in the
    coarse tracking gear, whose word moves every cycle, and comparing
    periods[k + 1] with periods[k - 1] takes in most of the step at k + 1,
    which after a flip of the decision goes the other way. The first step
    is not checked because the step before it is not in the record, and
    neither is a step in or just after a band change.
    """
    fine = np.asarray(fine, dtype=float)
    periods = np.asarray(periods, dtype=float)
    band = np.zeros_like(fine) if band is None else np.asarray(band, dtype=float)
    if fine.ndim != 1 or periods.ndim != 1 or periods.size < fine.size - 1 or band.shape != fine.shape:
        raise WaveformError("need a feedback period for every cycle but the last, and a band per cycle")
    count = min(fine.size, periods.size)
    if not (np.all(np.isfinite(fine)) and np.all(np.isfinite(band)) and np.all(np.isfinite(periods[:count]))):
        raise WaveformError("a code, band or feedback period is missing or not finite")

    checks = errors = 0
    for k in range(2, count):
        step, before = fine[k] - fine[k - 1], fine[k - 1] - fine[k - 2]
        if step == 0 or step * before < 0 or not band[k] == band[k - 1] == band[k - 2]:
            continue
        checks += 1
        if (periods[k] - periods[k - 1]) * step >= 0:
            errors += 1
    return checks, errors


def trend(piece):
    """Linear trend across a window: the least-squares slope times its length."""
    piece = np.asarray(piece, dtype=float)
    x = np.arange(piece.size) - (piece.size - 1) / 2
    return float(np.dot(x, piece - piece.mean()) / np.dot(x, x) * piece.size)


def lock_rule(error_ps, fine, periods, band=None, judged=LOCK_JUDGED):
    """Whether a run holds lock, judged from the run alone.

    error_ps: feedback minus reference per cycle; fine (and band): the codes
    per cycle; periods: the feedback period that starts in each cycle (s).
    Over the final judged cycles the error must stay bounded and must not
    spread or drift. Over the whole run the code must move, and every code
    step that period_checks can judge must move the feedback period the
    right way.
    """
    error_ps = np.asarray(error_ps, dtype=float)
    fine = np.asarray(fine, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if error_ps.ndim != 1 or error_ps.shape != fine.shape:
        raise WaveformError("errors and codes need equal 1-D lengths")
    if judged < 2:
        raise WaveformError("judge two cycles or more")
    if periods.ndim != 1 or periods.size < error_ps.size - 1:
        raise WaveformError("need a feedback period for every cycle but the last")
    count = min(judged, error_ps.size)
    piece = error_ps[error_ps.size - count:]
    if count < 2 or not np.all(np.isfinite(piece)) or not np.all(np.isfinite(fine)):
        raise WaveformError("the judged cycles hold a missing or garbled value")
    checks, wrong = period_checks(fine, periods, band)
    parts = dict(judged=count, peak_ps=float(np.max(np.abs(piece))), mean_ps=float(piece.mean()),
                 spread_ps=float(np.ptp(piece)), growth_ps=trend(piece),
                 code_moves=int(np.count_nonzero(np.diff(fine))), period_checks=checks, period_errors=wrong)
    parts["locked"] = bool(count >= judged and parts["peak_ps"] <= LOCK_PEAK_PS
                           and parts["spread_ps"] <= LOCK_SPREAD_PS and abs(parts["growth_ps"]) <= LOCK_GROWTH_PS
                           and parts["code_moves"] >= LOCK_CODE_MOVES and checks >= LOCK_PERIOD_CHECKS
                           and wrong == 0)
    return parts


# ==============================================================================
# Static error
# ==============================================================================

def static_error(error_ps, late, first=0, stop=None):
    """Mean error over the whole limit-cycle periods within cycles first to stop - 1.

    A period of the bang-bang limit cycle runs from one change of the
    decision to the next change the same way, so the mean is taken from the
    first such change in the window up to the last. Changes from early (0) to
    late (1) and from late to early are tried, and the way that holds more
    periods (then the longer span) is taken; a window with no whole period
    fails. Returns the mean (ps), the cycles it spans and the count of
    periods.
    """
    error_ps = np.asarray(error_ps, dtype=float)
    late = np.asarray(late)
    if error_ps.ndim != 1 or late.shape != error_ps.shape:
        raise WaveformError("errors and decisions need equal 1-D lengths")
    stop = error_ps.size if stop is None else stop
    if not 0 <= first < stop <= error_ps.size:
        raise WaveformError(f"window {first} to {stop} lies outside the {error_ps.size} cycles")
    if not (np.all(np.isfinite(error_ps[first:stop])) and set(np.unique(late[first:stop])) <= {0, 1}):
        raise WaveformError("the window holds a missing or garbled error or decision")
    best = None
    for before in (0, 1):
        changes = [k for k in range(first + 1, stop) if late[k - 1] == before and late[k] != before]
        if len(changes) >= 2:
            candidate = (len(changes) - 1, changes[-1] - changes[0], (changes[0], changes[-1]))
            best = max(best, candidate) if best is not None else candidate
    if best is None:
        raise WaveformError(f"cycles {first} to {stop - 1} hold no whole limit-cycle period")
    periods, _, span = best
    return float(error_ps[span[0]:span[1]].mean()), span, periods


# ==============================================================================
# Step response agreement
# ==============================================================================

def step_response(error_ps, step_cycle, step_ps):
    """Response to a reference phase step as a share of the step, and the error before it.

    A reference edge moved late by step_ps makes the error fall by that much,
    so the response is (before - error) / step_ps, about 1 at step_cycle and
    back to 0 once the loop has pulled the step in.
    """
    error_ps = np.asarray(error_ps, dtype=float)
    if error_ps.ndim != 1 or not np.all(np.isfinite(error_ps)):
        raise WaveformError("a step record must be 1-D and finite")
    if not (isinstance(step_ps, (int, float)) and math.isfinite(step_ps) and step_ps != 0):
        raise WaveformError("the step must be finite and non-zero")
    if not 1 <= step_cycle < error_ps.size - 1:
        raise WaveformError("the record needs a cycle before the step and cycles after it")
    before = float(error_ps[step_cycle - 1])
    return (before - error_ps) / step_ps, before


def decision_flip(late, step_cycle):
    """First cycle after the step whose decision differs from the step cycle's, or None."""
    late = np.asarray(late)
    after = np.nonzero(late[step_cycle + 1:] != late[step_cycle])[0]
    return int(step_cycle + 1 + after[0]) if after.size else None


def step_flips(late, step_cycle):
    """The decision's first flip after the step and the flip after that, either None if absent."""
    first = decision_flip(late, step_cycle)
    return first, None if first is None else decision_flip(late, first)


def step_mismatch(transistor_ps, model_ps, step_cycle, step_ps, decisions, start_tolerance_ps=0.1):
    """Largest difference of two step responses through the return into the limit cycle, in % of the step.

    Both records hold the error per reference cycle from the same first cycle
    in lock and start at the same error, with the step applied at step_cycle
    in both. decisions holds the two records' detector decisions per cycle.
    A late reference step (step_ps > 0) makes the step cycle's decision
    early, and an early one makes it late. The first flip of the decision
    after the step ends the pull-in, and the second ends the overshoot,
    where the record is back in its limit cycle.

    The pull-in is compared cycle by cycle with no shift and no offset, from
    the step cycle to the earlier first flip. The overshoot and the return
    are compared from each record's own first flip, as the move of the
    response since that flip, up to the later of the two second flips (or to
    the end of the records when one of them has not come back). Where within
    a cycle's slew the error crosses the balance decides whether a record
    flips a cycle early or late, and a difference of 0.01 ps there moved
    the whole overshoot by one slew, so the overshoot is taken from its own
    start; a pull-in too slow or too fast still shows in the first part.
    """
    size = min(len(transistor_ps), len(model_ps))
    if size != len(transistor_ps) or size != len(model_ps):
        raise WaveformError("the two step records differ in length")
    transistor, transistor_before = step_response(transistor_ps, step_cycle, step_ps)
    model, model_before = step_response(model_ps, step_cycle, step_ps)
    if abs(float(transistor_ps[0]) - float(model_ps[0])) > start_tolerance_ps:
        raise WaveformError("the two records do not start at the same error")
    if len(decisions) != 2 or any(len(late) != size for late in decisions):
        raise WaveformError("the decisions must be two records as long as the errors")
    if not all(np.all(np.isin(np.asarray(late), (0, 1))) for late in decisions):
        raise WaveformError("a decision must be 0 or 1")

    # A step-cycle decision against the step would shift every flip by one
    driven = int(step_ps < 0)
    for name, late in zip(("transistor", "model"), decisions):
        if int(late[step_cycle]) != driven:
            raise WaveformError(f"the {name} record decides {'late' if late[step_cycle] else 'early'} in the "
                                f"step cycle, against a step of {step_ps:g} ps")

    flips = [step_flips(late, step_cycle) for late in decisions]
    if flips[0][0] is None or flips[1][0] is None:
        raise WaveformError("a record does not come back from the step")
    if flips[0][1] is None and flips[1][1] is None:
        raise WaveformError("neither record returns into its limit cycle after the step")

    # pull-in, cycle by cycle
    first = min(flips[0][0], flips[1][0])
    pull_in = np.abs(transistor[step_cycle:first] - model[step_cycle:first])

    # overshoot and return, each from its own first flip
    lengths = [size - flip for flip, _ in flips]
    returns = [(second - flip if second is not None else length - 1) for (flip, second), length in
               zip(flips, lengths)]
    span = min(max(returns), min(lengths) - 1)
    moves = [record[flip:flip + span + 1] - record[flip] for record, (flip, _) in zip((transistor, model), flips)]
    overshoot = np.abs(moves[0] - moves[1])
    difference = max(pull_in.max() if pull_in.size else 0.0, overshoot.max())
    jumps = [(record[step_cycle - 1] - record[step_cycle]) / step_ps for record in (transistor_ps, model_ps)]
    return dict(mismatch_pct=float(100.0 * difference), pull_in_pct=float(100.0 * pull_in.max()),
                overshoot_pct=float(100.0 * overshoot.max()),
                window=(step_cycle, max(flip for flip, _ in flips) + span), span=span,
                jump_transistor=float(jumps[0]), jump_model=float(jumps[1]),
                recovery_transistor=flips[0][0], recovery_model=flips[1][0],
                flips_transistor=flips[0], flips_model=flips[1],
                transistor_before_ps=transistor_before, model_before_ps=model_before,
                transistor=transistor, model=model)


def next_start_request(tried):
    """Next start request from (request, miss) pairs, by the secant of the last two.

    At ss_hot three corrections by the whole miss left the model's start
    0.28 ps off. The slope is kept between 0.25 and 4 so that one noisy pair
    cannot throw the request far.
    """
    request, miss = tried[-1]
    slope = 1.0
    if len(tried) >= 2 and tried[-2][0] != request:
        slope = (miss - tried[-2][1]) / (request - tried[-2][0])
        slope = min(max(slope, 0.25), 4.0)
    return request - miss / slope
