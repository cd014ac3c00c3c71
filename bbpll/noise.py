# ------------------------------------------------------------------------------
# bbpll/noise.py    jitter budget of the locked loop
# ------------------------------------------------------------------------------
import math

import numpy as np

F_LOW      = 100e3       # integration band of the jitter row
F_HIGH     = 125e6
F_OUT      = 6.5e9       # output frequency at N = 26
REF_PERIOD = 4e-9

# tracking gear of the logic, in fine LSB per decision
BETA_TRACK  = 1.0
ALPHA_TRACK = 1.0 / 16
LATENCY     = 1

# grid of the loop-filtered spectra
GRID_LOW    = 1e3
GRID_POINTS = 4000


class BudgetError(ValueError):
    pass


def _spectrum(frequency, density):
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError("spectrum must hold numbers") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BudgetError("frequency and density must be 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BudgetError("spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise BudgetError("a density is negative")
    return frequency, density


# ==============================================================================
# Integration
# ==============================================================================

def integrate(frequency, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high.

    Each segment between grid points is taken as a power law, which is exact
    for flat, 1/f, 1/f^2 and 1/f^3 spectra. A segment that touches zero is
    taken as linear. The grid must cover the band.
    """
    frequency, density = _spectrum(frequency, density)
    if not 0 < low < high:
        raise BudgetError(f"band {low} to {high} Hz is empty")
    if low < frequency[0] * (1 - 1e-12) or high > frequency[-1] * (1 + 1e-12):
        raise BudgetError(f"band {low:g} to {high:g} Hz is outside the grid "
                          f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    f1, f2, s1, s2 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    a, b = np.maximum(f1, low), np.minimum(f2, high)
    inside = b > a
    f1, f2, s1, s2, a, b = (values[inside] for values in (f1, f2, s1, s2, a, b))

    # power law where both ends are positive, linear elsewhere
    positive = (s1 > 0) & (s2 > 0)
    slope = (s2 - s1) / (f2 - f1)
    linear = (2 * s1 + slope * (a - f1 + b - f1)) / 2 * (b - a)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        k = np.where(positive, np.log(s2 / s1) / np.log(f2 / f1), 0.0)
        at_a = s1 * (a / f1) ** k
        inverse = np.abs(k + 1) < 1e-9
        power = np.where(inverse, at_a * a * np.log(b / a),
                         at_a * a / np.where(inverse, 1.0, k + 1) * ((b / a) ** (k + 1) - 1))
    return float(np.sum(np.where(positive, power, linear)))


def rms_ps(frequency, density, low=F_LOW, high=F_HIGH):
    """Integrated jitter in ps rms of a timing density in s^2/Hz."""
    return math.sqrt(integrate(frequency, density, low, high)) * 1e12


def to_dbc(density, f_out=F_OUT):
    """Single-sideband phase noise in dBc/Hz of a timing density in s^2/Hz."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * density / 2)


def log_grid(low=GRID_LOW, high=F_HIGH, points=GRID_POINTS):
    # the band edges are placed on the grid
    grid = np.geomspace(low, high, points)
    return np.unique(np.concatenate([grid, [F_LOW, F_HIGH]]))


# ==============================================================================
# Sequences sampled once a reference cycle
# ==============================================================================

def periodogram(sequence, sample_rate=1 / REF_PERIOD):
    """One-sided density of a sequence with its mean removed, rectangular window.

    Returns (frequency, density) without the zero-frequency bin. The sum of
    density times the bin width equals the variance of the sequence.
    """
    try:
        values = np.asarray(sequence, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError("sequence must hold numbers") from None
    if values.ndim != 1 or values.size < 8:
        raise BudgetError("sequence must be 1-D with at least 8 samples")
    if not np.all(np.isfinite(values)):
        raise BudgetError("sequence holds a value that is not finite")
    if not sample_rate > 0:
        raise BudgetError("sample rate must be positive")
    count = values.size
    spectrum = np.fft.rfft(values - values.mean())
    density = np.abs(spectrum) ** 2 / (count * sample_rate)
    density[1:] *= 2
    if count % 2 == 0:
        density[-1] /= 2
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    return frequency[1:], density[1:]


def worst_rms(sequences, sample_rate=1 / REF_PERIOD):
    """Index and band rms of the sequence with the largest band rms, and every rms."""
    if not sequences:
        raise BudgetError("no sequences to pick from")
    values = [band_rms(sequence, sample_rate) for sequence in sequences]
    worst = max(range(len(values)), key=values.__getitem__)
    return worst, values[worst], values


def band_rms(sequence, sample_rate=1 / REF_PERIOD, low=F_LOW, high=F_HIGH):
    """rms of a sampled sequence over the bins from low to high."""
    frequency, density = periodogram(sequence, sample_rate)
    width = sample_rate / len(sequence)
    inside = (frequency >= low) & (frequency <= high * (1 + 1e-12))
    return math.sqrt(float(np.sum(density[inside])) * width)


# ==============================================================================
# Limit-cycle model
# ==============================================================================

# Band ratio of the rows the tracking gear never visits
SPARE_BAND_RATIO = 1.047


def uniform_table(band, fine, frequency, step):
    """Band table of the loop model's DCO with one uniform fine step.

    The band holds `frequency` at `fine` and steps by `step` (relative) at
    every code, so the limit cycle runs at that step wherever it settles.
    The other rows follow a geometric ratio and only fill the table.
    """
    if not (0 <= band <= 31 and 0 <= fine <= 255):
        raise BudgetError(f"codes out of range: band {band}, fine {fine}")
    if not (frequency > 0 and 0 < step < 0.01):
        raise BudgetError(f"frequency {frequency} and step {step} out of range")
    low = frequency / (1 + step) ** fine
    high = low * (1 + step) ** 255
    rows = [SPARE_BAND_RATIO ** (k - band) for k in range(32)]
    return dict(f_lo=[low * r for r in rows], f_hi=[high * r for r in rows],
                curve=[0.0, 0.0, 0.0], bend=[0.0, 0.0, 0.0])


# ==============================================================================
# Bang-bang detector and loop
# ==============================================================================

def bang_bang_gain(sigma):
    """Slope at zero of the mean decision (+-1) for Gaussian timing error of rms sigma."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise BudgetError(f"timing error rms {sigma} must be positive")
    return math.sqrt(2 / math.pi) / sigma


def open_loop(frequency, detector_gain, fine_step, beta=BETA_TRACK, alpha=ALPHA_TRACK,
              latency=LATENCY, period=REF_PERIOD):
    """Open-loop gain of the tracking gear, sampled once a reference cycle.

    detector_gain is the linearised decision per second of timing error,
    fine_step the relative frequency change of one fine LSB. A late edge
    raises the code, which shortens the next feedback period by
    period*fine_step per LSB. The code follows the decision after latency
    reference cycles.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not (detector_gain > 0 and fine_step > 0 and beta >= 0 and alpha >= 0 and beta + alpha > 0):
        raise BudgetError("detector gain, fine step and the filter gains must be positive")
    z = np.exp(2j * math.pi * frequency * period)
    filter_gain = beta + alpha / (1 - 1 / z)
    return period * fine_step * detector_gain * filter_gain * z ** (-latency) / (z - 1)


def transfers(frequency, detector_gain, fine_step, **loop):
    """|H|^2 from detector noise to output and |1-H|^2 from DCO noise to output."""
    gain = open_loop(frequency, detector_gain, fine_step, **loop)
    closed = gain / (1 + gain)
    return np.abs(closed) ** 2, np.abs(1 - closed) ** 2


def bandwidth(detector_gain, fine_step, **loop):
    """Frequency where |H| first falls to 1/sqrt(2), searched up to the Nyquist rate."""
    grid = np.geomspace(1e4, 0.5 / loop.get("period", REF_PERIOD), 20000)
    closed, _ = transfers(grid, detector_gain, fine_step, **loop)
    below = np.nonzero(closed < 0.5)[0]
    if below.size == 0:
        return float(grid[-1])
    return float(grid[below[0]])


# ==============================================================================
# Sources
# ==============================================================================

def dco_density(frequency, white, flicker):
    """Free-running timing density (s^2/Hz) from the excess-time rate density.

    white (1/Hz) and flicker (dimensionless, density flicker/f) describe the
    rate of excess time dx/dt, so the timing density falls as 1/f^2 and 1/f^3.
    """
    frequency = np.asarray(frequency, dtype=float)
    if white < 0 or flicker < 0:
        raise BudgetError("DCO noise coefficients must not be negative")
    return (white + flicker / frequency) / (2 * math.pi * frequency) ** 2


def detector_density(frequency, white_sigma, flicker=0.0, period=REF_PERIOD):
    """Timing density (s^2/Hz) of the detector's input-referred noise.

    white_sigma is the rms of the independent part of each decision (s), and
    flicker the coefficient of its slow part (s^2, density flicker/f).
    """
    frequency = np.asarray(frequency, dtype=float)
    if white_sigma < 0 or flicker < 0:
        raise BudgetError("detector noise must not be negative")
    return 2 * white_sigma ** 2 * period + flicker / frequency


def solve(dco_white, dco_flicker, detector_sigma, detector_flicker, quantisation, fine_step,
          iterations=200, tolerance=1e-9, supply_white=0.0, **loop):
    """Self-consistent detector gain and the jitter of each source.

    The detector sees the timing error plus its own noise, whose rms sigma
    sets the gain sqrt(2/pi)/sigma, and sigma depends on the loop that the
    gain closes. The limit cycle rms (quantisation, s) adds to sigma.
    supply_white is the excess-time rate of supply noise (1/Hz, see
    supply_rate), taken from F_LOW to F_HIGH only. Returns a dict of figures
    in seconds, the gain, and the grid and densities of each source at the
    output.
    """
    for name, value in (("quantisation", quantisation), ("fine_step", fine_step)):
        if not (math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} {value} must be positive")
    grid = log_grid()
    free = dco_density(grid, dco_white, dco_flicker)
    supply = dco_density(grid, supply_white, 0.0) * (grid >= F_LOW * (1 - 1e-12))
    detector = detector_density(grid, detector_sigma, detector_flicker)
    sigma = quantisation
    for _ in range(iterations):
        gain = bang_bang_gain(sigma)
        closed, error = transfers(grid, gain, fine_step, **loop)
        seen = math.sqrt(quantisation ** 2 + integrate(grid, error * (free + supply + detector), GRID_LOW, F_HIGH))
        if abs(seen - sigma) <= tolerance * sigma:
            sigma = seen
            break
        sigma = 0.5 * (sigma + seen)
    else:
        raise BudgetError("detector gain did not converge")

    gain = bang_bang_gain(sigma)
    closed, error = transfers(grid, gain, fine_step, **loop)
    thermal = error * dco_density(grid, dco_white, 0.0)
    flicker = error * dco_density(grid, 0.0, dco_flicker)
    detector_out = closed * detector
    parts = dict(dco_thermal=math.sqrt(integrate(grid, thermal)),
                 dco_flicker=math.sqrt(integrate(grid, flicker)),
                 detector=math.sqrt(integrate(grid, detector_out)),
                 quantisation=quantisation)
    densities = dict(dco_thermal=thermal, dco_flicker=flicker, detector=detector_out)
    if supply_white > 0:
        densities["supply"] = error * supply
        parts["supply"] = math.sqrt(integrate(grid, densities["supply"]))
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return dict(parts=parts, total=total, sigma=sigma, gain=gain,
                bandwidth=bandwidth(gain, fine_step, **loop), grid=grid,
                densities=densities, free_running=free)


# ==============================================================================
# Supply noise
# ==============================================================================

def _check_supply(kv, volts, f_out):
    for name, value in (("supply gain", kv), ("supply noise", volts), ("output frequency", f_out)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise BudgetError(f"{name} {value!r} is not a finite number")
    if volts < 0 or f_out <= 0:
        raise BudgetError(f"supply noise {volts} V at {f_out} Hz is out of range")


def supply_rate(kv, rms, f_out=F_OUT, low=F_LOW, high=F_HIGH):
    """Excess-time rate density (1/Hz) of white supply noise of rms volts
    spread evenly from low to high, for a DCO of supply gain kv (Hz/V)."""
    _check_supply(kv, rms, f_out)
    if not 0 < low < high:
        raise BudgetError(f"band {low} to {high} Hz is empty")
    return (kv / f_out) ** 2 * rms ** 2 / (high - low)


def error_transfer(detector_gain, fine_step, **loop):
    """|1-H|^2 of the linearised loop as a function of frequency."""
    open_loop([1e6], detector_gain, fine_step, **loop)
    return lambda frequency: transfers(frequency, detector_gain, fine_step, **loop)[1]


def _through(error, frequency):
    if not callable(error):
        raise BudgetError("the error transfer must be a function of frequency")
    try:
        values = np.asarray(error(frequency), dtype=float)
    except (TypeError, ValueError):
        raise BudgetError("the error transfer must return numbers") from None
    if values.shape != np.shape(frequency) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError("the error transfer must return one finite power gain, not negative, a frequency")
    return values


def supply_jitter(kv, rms, error, f_out=F_OUT, low=F_LOW, high=F_HIGH):
    """rms timing error (s) from white supply noise of rms volts over low to
    high, through the error transfer error(f) = |1-H|^2."""
    white = supply_rate(kv, rms, f_out, low, high)
    grid = np.geomspace(low, high, GRID_POINTS)
    density = _through(error, grid) * dco_density(grid, white, 0.0)
    return math.sqrt(integrate(grid, density, low, high))


def supply_tone(kv, amplitude, frequency, error, f_out=F_OUT):
    """Peak timing error (s) from a supply tone of amplitude volts peak."""
    _check_supply(kv, amplitude, f_out)
    if not (isinstance(frequency, (int, float, np.floating)) and math.isfinite(frequency) and frequency > 0):
        raise BudgetError(f"tone frequency {frequency!r} must be positive")
    gain = _through(error, np.array([float(frequency)]))[0]
    return abs(kv) * amplitude / (2 * math.pi * frequency * f_out) * math.sqrt(gain)


def supply_tolerance(kv, limit, budget, fine_step, rel=1e-2, **loop):
    """White supply noise (V rms, F_LOW to F_HIGH) that takes the total
    jitter to limit, with the detector gain solved again at every level.

    budget holds the other sources as solve takes them: dco_white,
    dco_flicker, detector_sigma, detector_flicker and quantisation. A budget
    already at the limit without supply noise tolerates none and gives 0.
    """
    if not (math.isfinite(limit) and limit > 0):
        raise BudgetError(f"jitter limit {limit} must be positive")

    def total(rms):
        return solve(*budget, fine_step, supply_white=supply_rate(kv, rms), **loop)["total"]

    if total(0.0) >= limit:
        return 0.0
    low, high = 0.0, 1e-6
    while total(high) < limit:
        low, high = high, high * 4
        if high > 1.0:
            raise BudgetError(f"the jitter stays below {limit} s up to 1 V of supply noise")
    while high - low > rel * high:
        middle = math.sqrt(low * high) if low > 0 else high / 4
        if total(middle) < limit:
            low = middle
        else:
            high = middle
    return (low + high) / 2
