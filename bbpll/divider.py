# ------------------------------------------------------------------------------
# bbpll/divider.py    divider counts, duty, restart delay and retimer timing
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from bbpll import dco, picks, waveform

# Window guess of the top-band run. The point is rerun at the frequency it
# measured, so the guess sets no figure.
TOP_GUESS = 6.5e9


class DividerMeasureError(ValueError):
    pass


# ==============================================================================
# Waveform table
# ==============================================================================

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DividerMeasureError(f"no waveform table {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DividerMeasureError(f"{path}: {error}") from None
    if not names or names[0] != "time" or data.shape[0] < 2 or data.shape[1] != len(names):
        raise DividerMeasureError(f"{path} holds no time column, too few points or a garbled header")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name, column in table.items():
        if not np.all(np.isfinite(column)):
            raise DividerMeasureError(f"{path}: column {name} is not finite")
    return table


# ==============================================================================
# Drive from the oscillator's top band
# ==============================================================================

def top_band_drive(values, folder, netlist=None):
    """Frequency (Hz) of the transistor DCO at band 31, fine 255, at this corner.

    Returns the frequency with the CPU and simulated time of the DCO runs.
    The netlist must hold the dco cell.
    """
    path = Path(netlist) if netlist else None
    if path is not None:
        if not path.is_file():
            raise DividerMeasureError(f"no cell netlist at {path}")
        if not any(line.split()[:2] == [".subckt", "dco"] for line in path.read_text().lower().split("\n")):
            raise DividerMeasureError(f"{path} holds no dco subcircuit; the divider bench measures "
                                      "its drive on the transistor DCO, so the dco cell must be listed")
    cpu = simulated = 0.0
    guess = TOP_GUESS
    measured = None
    for _ in range(2):
        result = dco.point(values, dco.BANDS - 1, dco.FINES - 1, folder, guess=guess, netlist=netlist,
                           track=dco.TRACKS - 1, early=True)
        cpu += float(result["cpu_s"])
        simulated += float(result["sim_s"])
        measured = result.get("frequency")
        if not isinstance(measured, (int, float)) or isinstance(measured, bool) \
                or not math.isfinite(measured) or measured <= 0:
            raise DividerMeasureError(f"top band run gave frequency {measured!r}")
        if abs(measured / guess - 1) < 0.02:
            break
        guess = measured
    return float(measured), cpu, simulated


# ==============================================================================
# Counts and duty
# ==============================================================================

def count_errors(clock_rises, output_rises, modulus, intervals):
    """Intervals between successive output rising edges that do not hold exactly
    modulus clock rising edges, over the first `intervals` intervals. An interval
    that never closes counts as an error."""
    if modulus < 1 or intervals < 1:
        raise DividerMeasureError("modulus and intervals must be positive")
    clock_rises = np.asarray(clock_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if clock_rises.size < modulus:
        raise DividerMeasureError("fewer clock edges than one output period")
    closed = output_rises[: intervals + 1]
    errors = max(0, intervals - max(0, closed.size - 1))
    if closed.size >= 2:
        counts = waveform.edges_between(clock_rises, closed)
        errors += int(np.count_nonzero(counts != modulus))
    return errors


def period_duties(output_rises, output_falls, periods):
    """High time over period of each of the first `periods` whole output periods,
    one value a period, each period from one rising edge to the next."""
    if periods < 1:
        raise DividerMeasureError("periods must be positive")
    rises = np.asarray(output_rises, dtype=float)
    falls = np.asarray(output_falls, dtype=float)
    if rises.size < periods + 1:
        raise DividerMeasureError(f"{max(rises.size - 1, 0)} whole output periods, {periods} needed")
    duties = []
    for index, (start, stop) in enumerate(zip(rises[:periods], rises[1:periods + 1])):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise DividerMeasureError(f"output period {index + 1} holds {inside.size} falling edges, not one")
        duties.append(float((inside[0] - start) / (stop - start)))
    return duties


def duty_error(duties, periods):
    """Largest distance from 50% over every period of every modulus.

    duties maps each modulus to its list of period duties. Returns the
    distance with the modulus and the period (1 for the first) where it lies.
    """
    if not duties:
        raise DividerMeasureError("no modulus to judge")
    worst = None
    for modulus, values in duties.items():
        if len(values) < periods:
            raise DividerMeasureError(f"N = {modulus}: {len(values)} period duties, {periods} needed")
        for index, value in enumerate(values):
            distance = picks.largest_distance([value], 0.5, f"duty of N = {modulus}")
            if worst is None or distance > worst[0]:
                worst = (distance, modulus, index + 1)
    return worst


def restart_delay(release, output_rises, modulus, clock_period):
    """First output rising edge after the release, minus modulus clock periods."""
    rises = np.asarray(output_rises, dtype=float)
    rises = rises[rises > release]
    if rises.size == 0:
        raise DividerMeasureError("no output rising edge after the release")
    if clock_period <= 0:
        raise DividerMeasureError("clock period must be positive")
    return float(rises[0] - release - modulus * clock_period)


# ==============================================================================
# Retimer timing
# ==============================================================================

def sampling_margin(transitions, samples, period):
    """Smallest distance from a sampling edge to the nearest input transition, in periods."""
    transitions = np.asarray(transitions, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if transitions.size == 0 or samples.size == 0:
        raise DividerMeasureError("no transitions or no sampling edges")
    if period <= 0:
        raise DividerMeasureError("period must be positive")
    inside = samples[(samples > transitions[0]) & (samples < transitions[-1])]
    if inside.size == 0:
        raise DividerMeasureError("no sampling edge between the first and last transition")
    index = np.searchsorted(transitions, inside)
    nearest = np.minimum(inside - transitions[index - 1], transitions[index] - inside)
    return float(nearest.min() / period)


def crossing_skew(true_edges, complement_edges, window):
    """Largest |t_true - t_complement| over pairs closer than window (rise of one
    output against the fall of the other)."""
    true_edges = np.asarray(true_edges, dtype=float)
    complement_edges = np.asarray(complement_edges, dtype=float)
    if true_edges.size == 0 or complement_edges.size == 0:
        raise DividerMeasureError("no edges to pair")
    offsets = waveform.nearest_offsets(true_edges, complement_edges)
    paired = offsets[np.abs(offsets) < window]
    if paired.size < true_edges.size:
        raise DividerMeasureError("an edge of the true output has no complement edge nearby")
    return float(np.max(np.abs(paired)))
