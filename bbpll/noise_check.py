# ------------------------------------------------------------------------------
# bbpll/noise_check.py    transient phase-noise check of the ring DCO
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np

from . import dco, isf, noise
from .waveform import crossings

BOLTZMANN = 1.380649e-23
OFFSET    = 1e6          # offset of the quoted phase noise
REFERENCE = 4e-9         # reference period for the accumulated jitter

SETTLE_CYCLES = 12       # start-up edges left out of the jitter
MAX_LAG       = 100      # longest period sum of the growth fit, in DCO cycles
MEMORY        = 2        # cycles over which successive periods may correlate

# Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring Oscillators":
# L = 8/(3 eta) kT/P Vdd/Vchar (f0/df)^2 for a single-ended CMOS ring. The
# bound takes eta = 1 and the long-channel floor Vdd/Vchar = 2 gamma with
# gamma = 2/3 and no threshold, which no real inverter ring reaches.
BOUND_ETA         = 1.0
BOUND_VDD_OVER_VC = 4.0 / 3.0


class CheckError(ValueError):
    pass


def _series(values, what, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CheckError(f"{what} must hold numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise CheckError(f"{what} must be 1-D with at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise CheckError(f"{what} holds a value that is not finite")
    return array


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise CheckError(f"{what} {value!r} must be positive")
    return number


# ==============================================================================
# Noise sources
# ==============================================================================

def unit_sigma(interval):
    """rms of a held Gaussian sequence whose one-sided density is 1 per Hz.

    A value held for `interval` has a one-sided density of 2 sigma^2 interval
    well below 1/interval.
    """
    return math.sqrt(1.0 / (2.0 * _positive(interval, "sample interval")))


def unit_source(name, interval, noisy=True):
    """Seeded Gaussian voltage of unit density, or the same source at zero.

    The noiseless run keeps the source, so it takes the same breakpoints.
    """
    sigma = unit_sigma(interval) if noisy else 0.0
    return f"Vunit_{name} unit_{name} 0 dc 0 trrandom(2 {interval:.6e} 0 {sigma:.6e} 0)"


# Phase of the ring from its three nodes, as in ring_phase() below. ngspice
# has no atan2, so the half-angle form is used. It divides by zero only at
# exactly -pi or pi, where the amplitude table is continuous.
PHASE_LINES = [
    "Bring_x ring_x 0 V = v(x1.n1) - 0.5*(v(x1.n2) + v(x1.n3))",
    "Bring_y ring_y 0 V = 0.8660254038*(v(x1.n2) - v(x1.n3))",
    "Bring_phase ring_phase 0 V = 2*atan(v(ring_y)/(sqrt(v(ring_x)*v(ring_x) + v(ring_y)*v(ring_y)) + v(ring_x)))",
]


def ring_phase(n1, n2, n3):
    """Angle (rad) of the ring's three node voltages in the plane of a three-phase set."""
    n1, n2, n3 = (np.asarray(value, dtype=float) for value in (n1, n2, n3))
    return np.arctan2(math.sqrt(3) / 2 * (n2 - n3), n1 - (n2 + n3) / 2)


def amplitude_table(phases, densities):
    """(phase, sqrt(density)) points over one turn, wrapped past -pi and pi."""
    phases = _series(phases, "phases", 3)
    densities = _series(densities, "densities", 3)
    if phases.shape != densities.shape:
        raise CheckError("phases and densities differ in length")
    if np.any(densities < 0):
        raise CheckError("a noise density is negative")
    if np.any(np.abs(phases) > math.pi):
        raise CheckError("phases must lie within -pi to pi")
    order = np.argsort(phases)
    phases, amplitudes = phases[order], np.sqrt(densities[order])
    if np.any(np.diff(phases) <= 0):
        raise CheckError("two bias points share a phase")
    phases = np.concatenate([[phases[-1] - 2 * math.pi], phases, [phases[0] + 2 * math.pi]])
    amplitudes = np.concatenate([[amplitudes[-1]], amplitudes, [amplitudes[0]]])
    return list(zip(phases, amplitudes))


def noise_source(name, target, table):
    """Current into target: the table's amplitude at the ring phase times the unit noise."""
    if len(table) < 3:
        raise CheckError("an amplitude table needs at least three points")
    pairs = ", ".join(f"{phase:.6f}, {amplitude:.6e}" for phase, amplitude in table)
    return f"Bnoise_{name} 0 {target} I = pwl(v(ring_phase), {pairs}) * v(unit_{name})"


# ==============================================================================
# Decks
# ==============================================================================

def seed_lines(seed):
    if not (isinstance(seed, int) and seed > 0):
        raise CheckError(f"seed {seed!r} must be a positive integer")
    return [f".options seed={seed}"]


def ring_deck(values, band, fine, netlist, tables, interval, stop, seed, noisy=True, data="ring.txt",
              saved="v(ck_div)"):
    """The DCO with a seeded noise current into each ring node. Returns the deck text.

    tables maps each ring node to its amplitude table. The solver's largest
    step is the sample interval, and every sample starts at a breakpoint.
    """
    interval = _positive(interval, "sample interval")
    stop = _positive(stop, "stop time")
    if set(tables) != set(isf.NODES):
        raise CheckError(f"amplitude tables must cover {', '.join(isf.NODES)}")
    vdd = float(values["vdd"])
    start = " ".join(f"v(x1.{node})={level * vdd:g}" for node, level in dco.START.items())
    kind = f"seed {seed}" if noisy else f"noiseless, breakpoints of seed {seed}"
    lines = [f"* dco with noise currents at the ring nodes, {kind}",
             *isf.fixture(values, band, fine, netlist),
             *PHASE_LINES]
    for node in isf.NODES:
        lines += [unit_source(node, interval, noisy), noise_source(node, f"x1.{node}", tables[node])]
    lines += [*seed_lines(seed),
              f".ic {start}",
              ".option method=trap",
              f".tran {interval:.6e} {stop:.6e} 0 {interval:.6e} uic",
              f".meas tran t_end find time at={0.9995 * stop:.6e}",
              ".control", "set wr_singlescale", "run", f"wrdata {data} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(values, amplitude, interval, samples, seed, data="source.txt"):
    """One noise source of constant amplitude into a resistor, for its density."""
    interval = _positive(interval, "sample interval")
    stop = (samples + 1) * interval
    table = [(-4.0, amplitude), (0.0, amplitude), (4.0, amplitude)]
    lines = ["* noise source into a resistor",
             f".param rscale={values['rscale']}",
             "Vphase ring_phase 0 0.3",
             unit_source("r", interval),
             noise_source("r", "out", table),
             "Rtest out 0 {1k*rscale}",
             *seed_lines(seed),
             f".tran {interval / 4:.6e} {stop:.6e} 0 {interval / 4:.6e}",
             f".meas tran t_end find time at={0.9995 * stop:.6e}",
             ".control", "set wr_singlescale", "run", f"wrdata {data} v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# ==============================================================================
# Source density
# ==============================================================================

def held_samples(time, value, interval, count):
    """Values in the middle of each of the first `count` hold intervals."""
    time = _series(time, "time", 4)
    value = _series(value, "value", 4)
    if time.shape != value.shape or np.any(np.diff(time) < 0):
        raise CheckError("time and value must match, with time rising")
    at = (np.arange(count) + 0.5) * _positive(interval, "sample interval")
    if at[-1] > time[-1]:
        raise CheckError(f"the run ends at {time[-1]:.4e} s, before sample {count}")
    return np.interp(at, time, value)


def density_ratios(samples, interval, target):
    """Measured over intended one-sided density, over all bins and over the lowest tenth."""
    samples = _series(samples, "samples", 64)
    target = _positive(target, "intended density")
    _, density = noise.periodogram(samples, 1.0 / _positive(interval, "sample interval"))
    low = density[: max(density.size // 10, 1)]
    return float(np.mean(density)) / target, float(np.mean(low)) / target


def kurtosis(samples):
    samples = _series(samples, "samples", 64)
    centred = samples - samples.mean()
    return float(np.mean(centred ** 4) / np.mean(centred ** 2) ** 2)


# ==============================================================================
# Bias points of one cycle
# ==============================================================================

def cycle_points(time, nodes, clock, level, count, cycle=-2):
    """Node voltages at `count` uniform phases of one cycle of the clock.

    nodes maps n1, n2, n3 to waveforms on time. The cycle runs between two
    rising clock edges, by default the last whole cycle before the end.
    Returns (phase from the rising edge as a fraction of the cycle, ring
    phase in rad, {node: volts}) for each point.
    """
    time = _series(time, "time", 4)
    rises = crossings(time, _series(clock, "clock", 4), level, "rise")
    if rises.size < 3:
        raise CheckError("fewer than three rising clock edges for the bias points")
    start, end = rises[cycle - 1], rises[cycle]
    points = []
    for index in range(count):
        when = start + index / count * (end - start)
        levels = {node: float(np.interp(when, time, _series(nodes[node], node, 4))) for node in isf.NODES}
        angle = float(ring_phase(levels["n1"], levels["n2"], levels["n3"]))
        points.append((index / count, angle, levels))
    return points


def check_phase_turns(time, nodes, clock, level):
    """Raise unless the ring phase turns once, one way, in every clock cycle."""
    time = _series(time, "time", 4)
    rises = crossings(time, _series(clock, "clock", 4), level, "rise")
    if rises.size < 3:
        raise CheckError("fewer than three rising clock edges")
    inside = (time >= rises[1]) & (time <= rises[-1])
    angle = np.unwrap(ring_phase(*(np.asarray(nodes[node])[inside] for node in isf.NODES)))
    turns = (angle[-1] - angle[0]) / (2 * math.pi)
    steps = np.diff(angle)
    if abs(abs(turns) - (rises.size - 2)) > 0.05 or np.any(np.sign(steps[steps != 0]) != np.sign(turns)):
        raise CheckError(f"the ring phase made {turns:.2f} turns in {rises.size - 2} cycles, "
                         "or turned back")


# ==============================================================================
# Accumulated jitter
# ==============================================================================

def excess_times(noisy, clean, period, skip=SETTLE_CYCLES):
    """Edge-by-edge delay of the noisy run against the noiseless one, from
    the first kept edge on. Edges must pair one to one without a slip."""
    noisy = _series(noisy, "noisy edges", 4)
    clean = _series(clean, "noiseless edges", 4)
    period = _positive(period, "period")
    if np.any(np.diff(noisy) <= 0) or np.any(np.diff(clean) <= 0):
        raise CheckError("edge times must rise")
    if abs(noisy.size - clean.size) > 1:
        raise CheckError(f"edge counts differ: {noisy.size} noisy, {clean.size} noiseless")
    count = min(noisy.size, clean.size)
    if count < skip + 4:
        raise CheckError(f"{count} edges, fewer than the {skip} start-up edges and four more")
    difference = noisy[:count] - clean[:count]
    if np.any(np.abs(difference) > period / 4):
        raise CheckError("an edge moved by more than a quarter period: a slipped or missing edge")
    kept = difference[skip:]
    return kept - kept[0]


def lag_variance(excess, lags):
    """Mean square of x[n+k] - x[n] over every start n, for each lag k."""
    excess = _series(excess, "excess times", 4)
    lags = np.asarray(lags, dtype=int)
    if lags.ndim != 1 or lags.size < 1 or lags.min() < 1 or lags.max() > excess.size - 2:
        raise CheckError(f"lags must lie from 1 to {excess.size - 2}")
    return np.array([np.mean((excess[lag:] - excess[:-lag]) ** 2) for lag in lags])


def remove_common(runs):
    """Runs less their mean, scaled back to unbiased variance.

    A frequency shift that the noise causes in every seed alike is not
    jitter, and a fitted trend would also take out part of the random walk.
    """
    if len(runs) < 2:
        raise CheckError("need at least two seeds")
    arrays = [_series(run, "excess times", 4) for run in runs]
    count = min(array.size for array in arrays)
    if any(array.size - count > 1 for array in arrays):
        raise CheckError("seeds differ in edge count by more than one")
    stacked = np.array([array[:count] for array in arrays])
    for first in range(len(stacked)):
        for second in range(first + 1, len(stacked)):
            if np.array_equal(stacked[first], stacked[second]):
                raise CheckError(f"seeds {first} and {second} gave identical edges, so the seed had no effect")
    common = stacked.mean(axis=0)
    return (stacked - common) * math.sqrt(len(arrays) / (len(arrays) - 1)), common


def growth_fit(excess, period, max_lag=MAX_LAG):
    """Accumulation rate c (s) and offset (s^2) of var_k = offset + c k T.

    The fit is weighted by (M - k)/k^3, roughly the inverse variance of each
    lag's estimate for a random walk of M edges.
    """
    excess = _series(excess, "excess times", 4)
    period = _positive(period, "period")
    lags = np.arange(1, min(max_lag, excess.size - 2) + 1)
    if lags.size < 3:
        raise CheckError("too few edges to fit the growth")
    variance = lag_variance(excess, lags)
    weight = np.sqrt((excess.size - lags) / lags ** 3.0)
    design = np.column_stack([np.ones(lags.size), lags * period]) * weight[:, None]
    (offset, rate), *_ = np.linalg.lstsq(design, variance * weight, rcond=None)
    return float(rate), float(offset)


def period_rate(excess, period, memory=MEMORY):
    """Accumulation rate c (s) from the period deviations d of one run.

    var_k grows as k (g0 + 2 g1 + ... + 2 g_memory) once k passes the
    memory, where g_j is the lag-j autocovariance of d, so this sum over
    the period is c. It uses the same edges as the growth fit with far less
    scatter, and an edge offset that does not accumulate cancels in it.
    """
    deviations = np.diff(_series(excess, "excess times", memory + 4))
    count = deviations.size
    covariance = [np.sum(deviations[lag:] * deviations[:count - lag]) / count for lag in range(memory + 1)]
    return float((covariance[0] + 2 * sum(covariance[1:])) / _positive(period, "period"))


def _mean_error(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1) / math.sqrt(values.size))


def rate_estimate(runs, period, max_lag=MAX_LAG, memory=MEMORY):
    """Mean accumulation rate over seeds with its standard error, from the
    period deviations and from the growth fit, and the pooled lag variance
    over the lags up to max_lag."""
    centred, common = remove_common(runs)
    rates = np.array([period_rate(run, period, memory) for run in centred])
    fitted = np.array([growth_fit(run, period, max_lag)[0] for run in centred])
    lags = np.arange(1, min(max_lag, centred.shape[1] - 2) + 1)
    pooled = np.mean([lag_variance(run, lags) for run in centred], axis=0)
    drift = float(np.polyfit(np.arange(common.size) * period, common, 1)[0])
    rate, error = _mean_error(rates)
    fit, fit_error = _mean_error(fitted)
    return dict(rate=rate, error=error, rates=rates, fit=fit, fit_error=fit_error,
                lags=lags, pooled=pooled, drift=drift)


# ==============================================================================
# Conversions
# ==============================================================================

def dbc(rate, f0, offset=OFFSET):
    """L(offset) in dBc/Hz of a random walk of rate c: f0^2 c / offset^2."""
    return 10 * math.log10(_positive(f0, "f0") ** 2 * _positive(rate, "rate") / _positive(offset, "offset") ** 2)


def rate_from_dbc(level, f0, offset=OFFSET):
    return 10 ** (level / 10) * _positive(offset, "offset") ** 2 / _positive(f0, "f0") ** 2


def rate_from_white(white):
    """c of the noise bench's white excess-time rate density (one-sided, 1/Hz)."""
    return _positive(white, "white rate density") / 2


def accumulated(rate, interval=REFERENCE):
    """rms of the excess time gathered over interval (s)."""
    return math.sqrt(_positive(rate, "rate") * _positive(interval, "interval"))


def fom(level, f0, power, offset=OFFSET):
    """Oscillator figure of merit L - 20 log10(f0/offset) + 10 log10(P/1 mW), in dB."""
    return level - 20 * math.log10(_positive(f0, "f0") / _positive(offset, "offset")) \
        + 10 * math.log10(_positive(power, "power") / 1e-3)


def ring_bound(temp_c, eta=BOUND_ETA, vdd_over_vchar=BOUND_VDD_OVER_VC):
    """Lowest FOM (dB) of a CMOS inverter ring at temp_c from the formula above."""
    kelvin = _positive(temp_c + 273.15, "temperature")
    return 10 * math.log10(8 / (3 * _positive(eta, "eta")) * BOLTZMANN * kelvin / 1e-3
                           * _positive(vdd_over_vchar, "Vdd/Vchar"))


# ==============================================================================
# Noise bench summary
# ==============================================================================

def bench_summary(path):
    """Lock code, white and flicker rates and loop-filtered thermal jitter of a noise bench run."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no noise bench summary at {path}")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    try:
        result = dict(band=int(summary["band"]), fine=int(summary["fine"]),
                      white=float(summary["dco_white"]), flicker=float(summary["dco_flicker"]),
                      thermal=float(summary["parts"]["dco_thermal"]),
                      quantisation=float(summary["parts"]["quantisation"]),
                      detector_sigma=float(summary["detector"]["sigma"]),
                      detector_flicker=float(summary["detector"]["flicker"]),
                      track_step=isf.largest_step(summary["track_frequencies"]),
                      sensitivity={node: (np.asarray(summary["sensitivity"][node][0], dtype=float),
                                          np.asarray(summary["sensitivity"][node][1], dtype=float))
                                   for node in isf.NODES},
                      frequency=float(dict(zip(summary["codes"], summary["frequencies"]))[summary["fine"]]))
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: missing or unreadable entry {error}") from None
    for name in ("white", "thermal", "quantisation", "detector_sigma", "track_step", "frequency"):
        _positive(result[name], f"summary {name}")
    for name in ("flicker", "detector_flicker"):
        if not (math.isfinite(result[name]) and result[name] >= 0):
            raise CheckError(f"{path}: {name} {result[name]} is not a number >= 0")
    return result


def replay_white(sensitivity, fractions, densities):
    """White excess-time rate density (1/Hz) of the bench's ISF with these
    source densities, read at the bench's kick phases.

    fractions are the phases of the densities as fractions of a cycle after
    the rising clock edge, as the bench's kick phases are.
    """
    fractions = _series(fractions, "density phases", 3)
    total = 0.0
    for node in isf.NODES:
        phases, h = sensitivity[node]
        density = np.interp(phases, fractions, _series(densities[node], f"{node} densities", 3), period=1.0)
        total += isf.thermal_rate(phases, h, density)
    return total


def loop_thermal(summary, rate):
    """Loop-filtered DCO thermal jitter (s) of the noise bench's budget with c
    in place of its own white rate."""
    budget = noise.solve(2 * _positive(rate, "rate"), summary["flicker"], summary["detector_sigma"],
                         summary["detector_flicker"], summary["quantisation"], summary["track_step"])
    return budget["parts"]["dco_thermal"]


def white_level(white, flicker, f0, offset=OFFSET):
    """L(offset) of the bench estimate without and with its flicker part."""
    thermal = float(noise.to_dbc(noise.dco_density(np.array([offset]), white, 0.0), f0)[0])
    total = float(noise.to_dbc(noise.dco_density(np.array([offset]), white, flicker), f0)[0])
    return thermal, total


def supply_power(time, current, vdd, start, end):
    """Mean supply power (W) between two times from the current into the supply source."""
    time = _series(time, "time", 4)
    current = _series(current, "current", 4)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise CheckError("too few points to average the supply current")
    return -float(vdd) * float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

