# ------------------------------------------------------------------------------
# bbpll/tdc.py    vernier TDC periods, resolution and code readout
# ------------------------------------------------------------------------------
import numpy as np

from bbpll.waveform import WaveformError, crossings

TRIM_A_DEFAULT = 35     # ring A (slow) trim at reset
TRIM_B_DEFAULT = 32     # ring B (fast) trim at reset
TRIM_BITS      = 6
CODE_BITS      = 7
LINE_CODES     = 1.5    # largest distance of a bench code from the fitted line


class TdcError(ValueError):
    pass


# ==============================================================================
# Trim words
# ==============================================================================

def trim_bits(value):
    """Trim word as bits, most significant first."""
    if not 0 <= int(value) < 2 ** TRIM_BITS or int(value) != value:
        raise TdcError(f"trim {value} outside 0 to {2 ** TRIM_BITS - 1}")
    return [(int(value) >> k) & 1 for k in range(TRIM_BITS - 1, -1, -1)]


# ==============================================================================
# Rings
# ==============================================================================

def ring_period(time, value, level, skip=2):
    """Mean period of a free-running ring from its rising edges.

    The first skip edges are dropped because the first lap after the trigger
    is longer than the others.
    """
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 3:
        raise WaveformError("fewer than three rising edges after the start-up laps")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def vernier_lsb(period_a, period_b):
    """Ring LSB of a converter that can convert: ring A must be slower than ring B."""
    lsb = resolution(period_a, period_b)
    if not lsb > 0:
        raise TdcError(f"ring A ({period_a * 1e12:.2f} ps) is not slower than ring B "
                       f"({period_b * 1e12:.2f} ps), so ring B never catches up")
    return lsb


def resolution(period_a, period_b):
    """Vernier LSB, ring A (slow) period minus ring B (fast) period."""
    values = np.array([period_a, period_b], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TdcError(f"ring periods must be positive and finite, got {period_a}, {period_b}")
    return float(period_a - period_b)


# ==============================================================================
# Conversion
# ==============================================================================

def first_interval(time, start, stop, level):
    """Time from the first rising edge of start to the first rising edge of stop."""
    start_edges = crossings(time, start, level, "rise")
    stop_edges = crossings(time, stop, level, "rise")
    if start_edges.size == 0 or stop_edges.size == 0:
        raise WaveformError("start or stop never rises")
    return float(stop_edges[0] - start_edges[0])


def read_code(bits, vdd):
    """Unsigned code from bit voltages, most significant first.

    A bit between 30 % and 70 % of vdd is undecided and fails the read.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isfinite(bits)):
        raise TdcError("bit voltages must be a non-empty 1-D list of finite values")
    if vdd <= 0:
        raise TdcError(f"vdd must be positive, got {vdd}")
    ratio = bits / vdd
    if np.any((ratio > 0.3) & (ratio < 0.7)):
        raise TdcError(f"undecided bit in {np.round(ratio, 2).tolist()}")
    code = 0
    for bit in ratio > 0.5:
        code = 2 * code + int(bit)
    return code


def expected_code(interval, lsb):
    """Ideal code of an interval, rounded to the nearest LSB."""
    if not np.isfinite(interval) or not np.isfinite(lsb) or lsb <= 0:
        raise TdcError(f"need a finite interval and a positive LSB, got {interval}, {lsb}")
    return int(np.round(interval / lsb))


# ==============================================================================
# Transfer
# ==============================================================================

def transfer(intervals, codes):
    """LSB and offset from conversions of known intervals.

    The LSB is one over the least-squares slope of code against interval, and
    the offset is the interval that the fit puts at code zero. When every code
    is the same, the converter made no step over the whole span of intervals,
    so the LSB is reported as that span (a lower bound) and the offset as None.
    A falling code gives a negative LSB.
    """
    try:
        intervals = np.asarray(intervals, dtype=float)
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise TdcError(f"intervals and codes must be numbers: {error}") from None
    if intervals.ndim != 1 or intervals.shape != codes.shape or intervals.size < 2:
        raise TdcError(f"need two or more interval and code pairs, got {intervals.shape} and {codes.shape}")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
        raise TdcError("intervals and codes must be finite")
    if np.any(codes != np.round(codes)) or np.any(codes < 0):
        raise TdcError(f"codes must be whole and non-negative, got {codes.tolist()}")
    span = float(np.ptp(intervals))
    if span <= 0:
        raise TdcError("intervals must differ")

    if np.ptp(codes) == 0:
        return span, None
    slope, intercept = np.polyfit(intervals, codes, 1)
    return float(1 / slope), float(-intercept / slope)


def conversions_transfer(results):
    """LSB and offset from (interval, code) pairs of one bench run.

    A code of None is a conversion whose done never rose. It fails the run
    rather than being left out, because a converter that drops conversions
    must not report an LSB from the rest.
    """
    if results is None or isinstance(results, (str, bytes)):
        raise TdcError(f"expected (interval, code) pairs, got {results!r}")
    pairs = list(results)
    for pair in pairs:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise TdcError(f"expected (interval, code) pairs, got {pair!r}")
    unfinished = [interval for interval, code in pairs if code is None]
    if unfinished:
        listed = ", ".join(f"{interval * 1e12:.1f}" for interval in unfinished)
        raise TdcError(f"{len(unfinished)} of {len(pairs)} conversions did not finish "
                       f"(intervals {listed} ps)")
    if len(pairs) < 2:
        raise TdcError(f"need two or more conversions, got {len(pairs)}")
    lsb, offset = transfer(*zip(*pairs))

    # A vernier whose ring B laps ring A still raises done, with codes that
    # wrap. Such codes can fit a plausible slope, so the shape is checked too.
    ordered = sorted(pairs, key=lambda pair: pair[0])
    intervals = np.array([interval for interval, _ in ordered], dtype=float)
    codes = np.array([code for _, code in ordered], dtype=float)
    steps = np.diff(codes)
    if np.any(steps > 0) and np.any(steps < 0):
        raise TdcError(f"codes {codes.astype(int).tolist()} do not move one way with the interval")
    if offset is not None:
        residual = codes - (intervals - offset) / lsb
        if np.max(np.abs(residual)) > LINE_CODES:
            raise TdcError(f"codes {codes.astype(int).tolist()} lie up to {np.max(np.abs(residual)):.1f} "
                           f"codes off a straight line")
    return lsb, offset
