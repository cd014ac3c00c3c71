# ------------------------------------------------------------------------------
# bbpll/transfer.py    reference phase modulation and jitter transfer
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

REF_PERIOD = 4e-9
AMPLITUDE  = 2e-12
LEVEL_DB   = -3.0


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Tone:
    frequency: float     # whole periods in the window
    periods: int         # modulation periods in the window
    phase: float         # start phase (rad), spread to keep the sum's peak low
    start: int           # first modulated reference cycle
    settle: int          # cycles before the window
    count: int           # cycles in the window

    @property
    def window(self):
        return slice(self.start + self.settle, self.start + self.settle + self.count)

    @property
    def stop(self):
        return self.start + self.settle + self.count


# ==============================================================================
# Reference edges
# ==============================================================================

def walk(count, rms, seed):
    """Seeded random walk whose steps from one cycle to the next have the given rms.

    A walk of the reference edges acts on the loop error exactly as the DCO's
    own accumulated jitter does, with the sign turned over.
    """
    if count < 1 or int(count) != count:
        raise TransferError(f"count must be a positive whole number, got {count}")
    if not (math.isfinite(rms) and rms >= 0):
        raise TransferError(f"jitter rms must be finite and not negative, got {rms}")
    steps = np.random.default_rng(seed).normal(0.0, rms, int(count))
    steps[0] = 0.0
    return np.cumsum(steps)


def plan(frequencies, start, settle, count, period=REF_PERIOD):
    """Tones that run together from cycle start, measured in one window of count cycles.

    Each frequency is moved to the nearest one with whole periods in the
    window. No sum, difference or third-order product of two tones may land
    on a third, because the loop is not linear.
    """
    frequencies = _vector("frequencies", frequencies)
    if frequencies.size == 0 or np.any(frequencies <= 0) or np.any(frequencies >= 0.5 / period):
        raise TransferError("tone frequencies must lie between 0 and half the reference rate")
    if int(count) != count or count < 2 or start < 0 or settle < 0:
        raise TransferError("the window needs two whole cycles or more, and start and settle must not be negative")
    periods = [max(1, round(frequency * count * period)) for frequency in frequencies]
    if len(set(periods)) != len(periods):
        raise TransferError("two tones fall on the same frequency after snapping")
    clashes = products(periods, int(count))
    if clashes:
        raise TransferError(f"tone products land on other tones: {clashes}")
    return [Tone(bins / (count * period), int(bins), math.pi * k * k / len(periods), int(start), int(settle),
                 int(count)) for k, bins in enumerate(periods)]


def products(periods, count):
    """Products a+b, a-b, 2a, 2a+b, 2a-b and 3a of tone bins that land on a third tone."""
    def folded(bins):
        bins = abs(bins) % count
        return min(bins, count - bins)

    tones = set(periods)
    clashes = []
    for a in periods:
        for b in periods:
            for name, value in (("a+b", a + b), ("a-b", a - b), ("2a+b", 2 * a + b), ("2a-b", 2 * a - b)):
                if a != b and folded(value) in tones - {a, b}:
                    clashes.append((name, a, b, folded(value)))
        for name, value in (("2a", 2 * a), ("3a", 3 * a)):
            if folded(value) in tones - {a}:
                clashes.append((name, a, a, folded(value)))
    return clashes


def modulation(tones, cycles, amplitude=AMPLITUDE, period=REF_PERIOD):
    """Phase shift of each reference edge: the sum of the tones, zero before them."""
    if not tones or tones[0].stop > cycles:
        raise TransferError(f"the tones need {tones[0].stop if tones else '?'} cycles, the run has {cycles}")
    shift = np.zeros(int(cycles))
    index = np.arange(int(cycles) - tones[0].start)
    for tone in tones:
        shift[tone.start:] += amplitude * np.sin(2 * np.pi * tone.frequency * index * period + tone.phase)
    return shift


def reference_edges(cycles, first, shift=None, walk_rms=0.0, seed=1, period=REF_PERIOD):
    """Rising reference edges on a grid, moved by a modulation and a seeded walk."""
    grid = first + period * np.arange(int(cycles))
    shift = np.zeros(grid.size) if shift is None else _vector("shift", shift)
    if shift.size != grid.size:
        raise TransferError(f"{shift.size} shifts for {grid.size} edges")
    drift = walk(grid.size, walk_rms, seed)
    edges = grid + shift + drift
    if np.any(np.diff(edges) <= period / 2):
        raise TransferError("reference edges closer than half a period")
    return dict(edges=edges, grid=grid, shift=shift, walk=drift)


# ==============================================================================
# Transfer
# ==============================================================================

def output_phase(error, deviation):
    """Feedback edge against the ideal grid, per cycle.

    The error is feedback minus reference (positive late) and the deviation is
    the reference edge against the grid, modulation and walk together.
    """
    error = _vector("error", error)
    deviation = _vector("deviation", deviation)
    if error.size != deviation.size:
        raise TransferError(f"{error.size} errors for {deviation.size} reference edges")
    return error + deviation


def tone_fit(values, frequencies, period=REF_PERIOD):
    """Complex amplitude of each tone in a record, fitted together with an offset and a trend.

    A sin(w t + p) gives A exp(j p). The record must hold whole periods of
    every tone. The fit is weighted by a Hann window, because the walk of
    the reference has most of its power near zero frequency, and without
    the window its leakage into the tones moved a known -3 dB point by 8%.
    Returns the amplitudes and the rms of what is left.
    """
    values = _vector("values", values)
    if not np.all(np.isfinite(values)):
        raise TransferError("the record holds a value that is not finite")
    index = np.arange(values.size)
    columns = [np.ones(values.size), index / values.size]
    for frequency in frequencies:
        periods = frequency * values.size * period
        if periods < 1 or abs(periods - round(periods)) > 1e-6:
            raise TransferError(f"window of {values.size} cycles holds {periods:.4f} periods, not whole ones")
        angle = 2 * np.pi * frequency * index * period
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    weight = np.sqrt(np.hanning(values.size))
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
    residual = values - basis @ coefficients
    amplitudes = [complex(coefficients[2 + 2 * k], coefficients[3 + 2 * k]) for k in range(len(frequencies))]
    return amplitudes, float(np.sqrt(np.mean(residual ** 2)))


def transfer(tones, reference, output, period=REF_PERIOD):
    """Output over reference phase at each tone, from the common window.

    The lowest tone must move the output with the reference (phase within
    90 degrees), which catches a swapped sign.
    """
    reference = _vector("reference", reference)
    output = _vector("output", output)
    if reference.size != output.size:
        raise TransferError(f"{reference.size} reference phases for {output.size} output phases")
    if not tones or len({(tone.start, tone.settle, tone.count) for tone in tones}) != 1 \
            or tones[0].stop > reference.size:
        raise TransferError("the record does not cover the tones' one window")
    window = tones[0].window
    frequencies = [tone.frequency for tone in tones]
    drives, _ = tone_fit(reference[window], frequencies, period)
    answers, residual = tone_fit(output[window], frequencies, period)
    results = []
    for frequency, drive, answer in zip(frequencies, drives, answers):
        if abs(drive) < 1e-15:
            raise TransferError(f"no modulation at {frequency / 1e6:.2f} MHz in the reference")
        gain = answer / drive
        results.append(dict(frequency=frequency, gain=gain, gain_db=20 * math.log10(max(abs(gain), 1e-12)),
                            phase_deg=math.degrees(np.angle(gain)), drive=abs(drive), answer=abs(answer),
                            residual=residual))
    results.sort(key=lambda item: item["frequency"])
    if results[0]["gain"].real <= 0:
        raise TransferError(f"output moves against the reference at {results[0]['frequency'] / 1e6:.2f} MHz "
                            f"(phase {results[0]['phase_deg']:.0f} deg): sign or order swapped")
    return results


def bandwidth(frequencies, gains_db, level=LEVEL_DB):
    """Frequency above which the transfer stays below level, on a log axis.

    The crossing taken is the last fall through level, which is the higher
    figure when noise makes the record cross more than once. Some tone must
    lie above level, and the highest tone below it.
    """
    frequencies = _vector("frequencies", frequencies)
    gains = _vector("gains_db", gains_db)
    if frequencies.size != gains.size or frequencies.size < 2:
        raise TransferError("need two or more tones, each with one gain")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise TransferError("a frequency or gain is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise TransferError("frequencies must be positive and rising")
    if np.all(gains < level):
        raise TransferError(f"transfer below {level} dB at every tone, down to {frequencies[0] / 1e6:.2f} MHz")
    if gains[-1] >= level:
        raise TransferError(f"transfer never falls below {level} dB inside the measured range "
                            f"({gains[-1]:.2f} dB at {frequencies[-1] / 1e6:.2f} MHz)")
    above = np.nonzero(gains >= level)[0][-1]
    low, high = math.log10(frequencies[above]), math.log10(frequencies[above + 1])
    fraction = (gains[above] - level) / (gains[above] - gains[above + 1])
    return 10 ** (low + fraction * (high - low))


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TransferError(f"{name} must be numbers") from None
    if array.ndim != 1:
        raise TransferError(f"{name} must be a 1-D list")
    return array
