# ------------------------------------------------------------------------------
# bbpll/behaviour.py    fits of the behavioural DCO and divider
# ------------------------------------------------------------------------------
import math

import numpy as np

FINE_MID = 128

# Delay that the XSPICE divider adds beyond rise_delay, half its output edge
# and half the max step (the adc_bridge fires on the first time point past the
# clock crossing). Measured as 3.0 ps with max steps of 0.25 and 0.987 ps.
DIVIDER_BRIDGE_LAG = 3.0e-12


class FitError(ValueError):
    pass


# ==============================================================================
# DCO
# ==============================================================================

def _dco_points(points):
    try:
        table = np.asarray([(float(b), float(f), float(q)) for b, f, q in points], dtype=float)
    except (TypeError, ValueError):
        raise FitError("points must be (band, fine, frequency) triples of numbers") from None
    if table.ndim != 2 or table.shape[0] < 3:
        raise FitError("need at least three (band, fine, frequency) points")
    if not np.all(np.isfinite(table)):
        raise FitError("a point holds a value that is not finite")
    band, fine, freq = table.T
    if np.any(band != np.round(band)) or np.any((band < 0) | (band > 31)):
        raise FitError("band codes must be integers from 0 to 31")
    if np.any(fine != np.round(fine)) or np.any((fine < 0) | (fine > 255)):
        raise FitError("fine codes must be integers from 0 to 255")
    if np.any(freq <= 0):
        raise FitError("frequencies must be positive")
    if np.unique(band).size < 2:
        raise FitError("need points at two bands or more to fit the band step")
    if np.unique(fine).size < 2:
        raise FitError("need points at two fine codes or more to fit the fine gain")
    return band, fine, freq


def dco_frequency(band, fine, f_band, k_fine, band_ratio, band_ref):
    """Frequency of the behavioural DCO, as model/dco.va computes it."""
    band = np.asarray(band, dtype=float)
    fine = np.asarray(fine, dtype=float)
    return f_band * band_ratio ** (band - band_ref) * (1.0 + k_fine * (fine - FINE_MID))


def fit_dco(points, band_ref, anchor=True, iterations=50):
    """Least-squares fit of f_band, k_fine and band_ratio to (band, fine, Hz) points.

    The fit minimises the relative error over every point. With anchor set and
    points at band_ref, f_band is then re-scaled so that the model meets the
    mean of the points at band_ref, because real bands are not exactly
    geometric and the loop runs near band_ref.
    """
    band, fine, freq = _dco_points(points)
    if not (0 <= band_ref <= 31):
        raise FitError("band_ref must lie from 0 to 31")
    offset = band - band_ref
    code = fine - FINE_MID

    # start from the log-linear fit
    design = np.column_stack([np.ones_like(offset), offset, code])
    start, *_ = np.linalg.lstsq(design, np.log(freq), rcond=None)
    log_f, log_r, k = start[0], start[1], start[2]

    # Gauss-Newton on the relative error
    for _ in range(iterations):
        linear = 1.0 + k * code
        if np.any(linear <= 0):
            raise FitError("fine gain fit left the model's frequency at or below zero")
        model = np.exp(log_f + log_r * offset) * linear
        residual = model / freq - 1.0
        jacobian = np.column_stack([model / freq, offset * model / freq,
                                    np.exp(log_f + log_r * offset) * code / freq])
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        log_f, log_r, k = log_f + step[0], log_r + step[1], k + step[2]
        if np.max(np.abs(step)) < 1e-12:
            break

    f_band = math.exp(log_f)
    at_ref = band == band_ref
    if anchor and np.any(at_ref):
        ratio = freq[at_ref] / dco_frequency(band[at_ref], fine[at_ref], f_band, k, math.exp(log_r), band_ref)
        f_band *= float(np.mean(ratio))

    result = dict(f_band=f_band, k_fine=float(k), band_ratio=math.exp(log_r), band_ref=int(band_ref))
    error = dco_frequency(band, fine, **result) / freq - 1.0
    result["rms_error"] = float(np.sqrt(np.mean(error ** 2)))
    result["max_error"] = float(np.max(np.abs(error)))
    return result


def preset_codes(fits, target_hz):
    """Band and fine code nearest to target_hz in the fitted model, band_ref first."""
    best = None
    for band in sorted(range(32), key=lambda b: abs(b - fits["band_ref"])):
        base = dco_frequency(band, FINE_MID, fits["f_band"], 0.0, fits["band_ratio"], fits["band_ref"])
        fine = int(round(FINE_MID + (target_hz / base - 1.0) / fits["k_fine"])) if fits["k_fine"] > 0 else FINE_MID
        if 16 <= fine <= 239:
            return band, fine
        if best is None:
            best = (band, min(max(fine, 0), 255))
    raise FitError(f"no band reaches {target_hz / 1e9:.3f} GHz away from the fine code ends")


# ==============================================================================
# Divider
# ==============================================================================

def _edges(name, values):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} must be a list of times") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise FitError(f"{name} must be a 1-D list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise FitError(f"{name} must be strictly increasing")
    return edges


def fit_divider(clock_rises, out_rises, out_falls):
    """Clock-to-output delay and duty of a divider from its edge times.

    The delay is taken from each output rising edge back to the latest clock
    rising edge before it, so it is known modulo one clock period, which is all
    the model needs. The duty is the mean high time over the mean period.
    """
    clock = _edges("clock_rises", clock_rises)
    rises = _edges("out_rises", out_rises)
    falls = _edges("out_falls", out_falls)
    if clock.size < 2 or rises.size < 2 or falls.size < 1:
        raise FitError("need two clock edges, two output rising edges and one falling edge")
    period = float(np.median(np.diff(clock)))

    inside = rises[(rises > clock[0]) & (rises <= clock[-1] + period)]
    if inside.size < 2:
        raise FitError("output rising edges do not fall inside the clock record")
    before = clock[np.searchsorted(clock, inside, side="left") - 1]
    lags = inside - before
    # wrap lags that straddle a clock edge around their median
    centre = np.median(lags)
    lags = np.where(lags - centre > period / 2, lags - period, lags)
    lags = np.where(centre - lags > period / 2, lags + period, lags)

    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        between = falls[(falls > start) & (falls < stop)]
        if between.size != 1:
            raise FitError("an output period holds no single falling edge")
        highs.append(between[0] - start)
    out_period = float(np.mean(np.diff(rises)))
    return dict(delay=float(np.mean(lags)), duty=float(np.mean(highs)) / out_period,
                period=out_period, clock_period=period, delay_spread=float(np.ptp(lags)))


def release_edges(ticks, release, first_rise, delay, period):
    """Which DCO edge after the restart release launches the first feedback edge
    (1 for the first edge after the release), and where the release fell in
    its DCO period (0 to 1, from the edge before it)."""
    ticks = np.asarray(ticks, dtype=float)
    launch = first_rise - delay
    index = int(np.argmin(np.abs(ticks - launch)))
    if abs(ticks[index] - launch) > 0.25 * period:
        raise FitError("no DCO edge lies a fitted delay before the first feedback edge")
    after = int(np.searchsorted(ticks, release))
    if after == 0 or after >= ticks.size:
        raise FitError("no DCO edge either side of the restart release")
    position = (release - ticks[after - 1]) / (ticks[after] - ticks[after - 1])
    return dict(count=index - after + 1, position=float(position))


def fit_restarted_divider(clock_rises, release, out_rises, out_falls, modulus):
    """Divider delay and high times after a restart released at release (s).

    The divider retimes restart on a DCO edge, so its first output follows
    the (N+1)th rising edge after the release, and the delay is taken from
    that edge; a longer path shows as a delay of more than a DCO period.
    fit_divider knows the delay only modulo a period. A release in the last
    quarter of a period before an edge is taken by the edge after, as the
    restart flop's input path is slower than that. The high times are in DCO
    periods, the first after the restart and the second after it, which is
    the first again when the record holds one whole period.
    """
    clock = _edges("clock_rises", clock_rises)
    rises = _edges("out_rises", out_rises)
    falls = _edges("out_falls", out_falls)
    rises = rises[rises > release]
    fit = fit_divider(clock[clock > release], rises, falls[falls > rises[0]] if rises.size else falls)
    edges = release_edges(clock, release, rises[0], fit["delay"], fit["clock_period"])
    count = edges["count"] - (1 if edges["position"] > 0.75 else 0)
    if count < modulus + 1:
        raise FitError(f"first feedback edge launched by DCO edge {edges['count']} after the restart release "
                       f"at N = {modulus}, before the (N+1)th")
    fit["delay"] += (count - modulus - 1) * fit["clock_period"]
    highs = [(falls[(falls > a) & (falls < b)][0] - a) / fit["clock_period"] for a, b in zip(rises[:-1], rises[1:])]
    fit.update(release_edges=edges, sync=1, high_first=float(highs[0]),
               high_second=float(highs[1] if len(highs) > 1 else highs[0]), periods=len(highs), modulus=modulus)
    return fit


def divider_delays(delay, duty, modulus, period, edge=20e-12, max_step=1e-12, lag=DIVIDER_BRIDGE_LAG):
    """rise_delay and fall_delay of model/divider.sp for a fitted delay and duty.

    The model's output is high for ceil(N/2) clock periods plus the difference
    of the two delays, and its own bridges add half an edge, half a max step and
    lag (DIVIDER_BRIDGE_LAG in the settling deck) to both edges.
    """
    if not (8 <= modulus <= 31):
        raise FitError("modulus must lie from 8 to 31")
    if not (0 < duty < 1) or period <= 0 or edge <= 0 or max_step < 0:
        raise FitError("duty must lie in (0, 1) and period and edge must be positive")
    rise = delay - edge / 2 - max_step / 2 - lag
    while rise <= 1e-13:
        rise += period

    # A short duty needs a fall before the rise's own clock edge, so the rise
    # is moved on by whole clock periods, which the loop cannot tell apart.
    fall = rise + (duty * modulus - math.ceil(modulus / 2)) * period
    while fall <= 1e-13:
        rise += period
        fall += period
    return dict(rise_delay=rise, fall_delay=fall)


def modulus_pins(modulus):
    """Divider programming for N: (p3, p2, p1, p0, ext)."""
    if not (8 <= modulus <= 31) or modulus != int(modulus):
        raise FitError("modulus must be an integer from 8 to 31")
    if modulus >= 16:
        value, ext = modulus - 16, 0
    else:
        value, ext = modulus - 8, 1
    return ((value >> 3) & 1, (value >> 2) & 1, (value >> 1) & 1, value & 1, ext)
