# ------------------------------------------------------------------------------
# bbpll/isf.py    impulse sensitivity and fine steps of the ring DCO
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dco, spice
from .waveform import crossings

NODES           = ("n1", "n2", "n3")
KICK_CHARGE     = 0.1e-15     # about 1.5% of the charge swing of a ring node
KICK_WIDTH      = 3e-12       # base of the triangular current pulse
START_CYCLES    = 6           # start-up from .ic before the first kick
SPACING         = 2           # cycles from one kick to the next
STEPS_PER_CYCLE = 100

# Edges are compared from one cycle after a kick, when the amplitude has
# recovered, up to a tenth of a cycle before the next kick.
SETTLE = 1.0
GUARD  = 0.1

# fine-step sweep, in DCO cycles a code
HOLD    = 6
MEASURE = 4


class IsfError(ValueError):
    pass


@dataclass
class Kick:
    time: float
    node: str
    charge: float


# ==============================================================================
# Kick plan and decks
# ==============================================================================

def plan(period, phases, charge=KICK_CHARGE, start=START_CYCLES, spacing=SPACING):
    """Kicks on n1, n2 and n3 in turn, each node at `phases` uniform phases.

    The sign alternates from one kick to the next, so the accumulated shift
    stays small. The phases are nominal. The bench measures where each kick
    landed against the edges of the kicked run.
    """
    if not (period > 0 and phases >= 2 and charge > 0 and spacing >= 1):
        raise IsfError("period, phase count, charge and spacing must be positive")
    kicks = []
    for k in range(len(NODES) * phases):
        node = NODES[k % len(NODES)]
        phase = (k // len(NODES) + 0.5) / phases
        sign = 1 if k % 2 == 0 else -1
        kicks.append(Kick((start + k * spacing + phase) * period, node, sign * charge))
    return kicks


def stop_time(kicks, period, spacing=SPACING):
    return kicks[-1].time + (spacing + 0.5) * period


def kick_sources(kicks, kicked=True, width=KICK_WIDTH):
    """One PWL current source into each ring node. The reference run keeps
    the breakpoints at zero current, so it takes the same time steps as the
    kicked run up to the first kick."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for kick in kicks:
            if kick.node != node:
                continue
            peak = 2 * kick.charge / width if kicked else 0.0
            points += [f"{kick.time - width / 2:.9e} 0", f"{kick.time:.9e} {peak:.6e}",
                       f"{kick.time + width / 2:.9e} 0"]
        lines.append(f"Ikick_{node} 0 x1.{node} PWL({' '.join(points)})")
    return lines


def fixture(values, band, fine, netlist):
    """The DCO at one code with its code drivers and loads, as the dco bench has it."""
    dco.check_code(band, fine)
    return [spice.header(values), f".include {Path(netlist).resolve()}", "Vdda vdda 0 {vdd}",
            *dco._code_sources(band, fine),
            "X1 " + " ".join(["vdda", "0"] + dco.PORTS[2:]) + " dco",
            *dco._loads()]


def deck(values, band, fine, kicks, period, netlist, kicked=True, data="isf.txt"):
    """Transient of the DCO, kicked or as the reference run. Returns (text, stop)."""
    stop = stop_time(kicks, period)
    step = period / STEPS_PER_CYCLE
    vdd = float(values["vdd"])
    start = " ".join(f"v(x1.{node})={level * vdd:g}" for node, level in dco.START.items())
    saved = "v(ck_div) " + " ".join(f"v(x1.{node})" for node in NODES)
    lines = [f"* dco impulse sensitivity, {'kicked' if kicked else 'reference'} run",
             *fixture(values, band, fine, netlist),
             *kick_sources(kicks, kicked),
             f".ic {start}",
             ".option method=trap",
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
             f".meas tran t_end find time at={0.9995 * stop:.6e}",
             ".control",
             "set wr_singlescale",
             "run",
             f"wrdata {data} {saved}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", stop


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise IsfError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise IsfError(f"{path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10:
        raise IsfError(f"{path}: expected {columns} columns of data, got shape {table.shape}")
    return table


# ==============================================================================
# Shifts and sensitivity
# ==============================================================================

def _edges(time, value, level):
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    return rises, falls


def _paired(reference, kicked, period):
    count = min(reference.size, kicked.size)
    if count < 4 or abs(reference.size - kicked.size) > 1:
        raise IsfError(f"edge counts differ: {reference.size} in the reference run, {kicked.size} kicked")
    difference = kicked[:count] - reference[:count]
    if np.any(np.abs(difference) > period / 4):
        raise IsfError("a kicked edge moved by more than a quarter period, so the kicks are too large")
    return reference[:count], difference


def shifts(reference, kicked, kicks, level, period):
    """Phase and timing shift of each kick.

    reference and kicked are (time, value) of the same clock in the two
    runs. Returns the phase of each kick, as a fraction of a cycle after the
    last rising edge of the kicked run, and the change of the edge delay it
    caused (s, positive when later), from the mean over the rising and
    falling edges up to the next kick.
    """
    if not (period > 0 and kicks):
        raise IsfError("need a positive period and at least one kick")
    times = np.array([kick.time for kick in kicks])
    if np.any(np.diff(times) <= period * (SETTLE + GUARD)):
        raise IsfError("kicks are closer than the settling window")
    ref_rise, ref_fall = _edges(*reference, level)
    kick_rise, kick_fall = _edges(*kicked, level)
    rise_at, rise_shift = _paired(ref_rise, kick_rise, period)
    fall_at, fall_shift = _paired(ref_fall, kick_fall, period)
    at = np.concatenate([rise_at, fall_at])
    moved = np.concatenate([rise_shift, fall_shift])

    before = moved[at < times[0] - KICK_WIDTH]
    if before.size == 0:
        raise IsfError("no edges before the first kick")
    previous = float(np.mean(before))
    bounds = list(times[1:] - GUARD * period) + [np.inf]
    phases, deltas = [], []
    for kick, end in zip(kicks, bounds):
        inside = (at >= kick.time + SETTLE * period) & (at < end)
        if not np.any(inside):
            raise IsfError(f"no edges to measure the kick at {kick.time:.4e} s")
        delay = float(np.mean(moved[inside]))
        deltas.append(delay - previous)
        previous = delay
        last = kick_rise[kick_rise <= kick.time]
        if last.size == 0:
            raise IsfError(f"no rising edge before the kick at {kick.time:.4e} s")
        phases.append(((kick.time - last[-1]) / period) % 1.0)
    return np.array(phases), np.array(deltas)


def sensitivity(kicks, phases, deltas):
    """Impulse sensitivity (s/C) of each ring node, as {node: (phase, h)} sorted by phase."""
    if not (len(kicks) == len(phases) == len(deltas)):
        raise IsfError("kicks, phases and shifts differ in length")
    result = {}
    for node in NODES:
        picked = [(p, d / kick.charge) for kick, p, d in zip(kicks, phases, deltas) if kick.node == node]
        if len(picked) < 2:
            raise IsfError(f"fewer than two kicks on {node}")
        picked.sort()
        result[node] = (np.array([p for p, _ in picked]), np.array([h for _, h in picked]))
    return result


# ==============================================================================
# Cyclostationary weighting
# ==============================================================================

def _check_periodic(phases, *columns):
    phases = np.asarray(phases, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if phases.ndim != 1 or phases.size < 2 or any(array.shape != phases.shape for array in arrays):
        raise IsfError("phases and values must be 1-D arrays of equal length, at least 2")
    if not all(np.all(np.isfinite(array)) for array in [phases] + arrays):
        raise IsfError("a phase or value is not finite")
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise IsfError("phases must rise strictly within [0, 1)")
    return phases, arrays


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at rising phases in [0, 1)."""
    phases, (values,) = _check_periodic(phases, values)
    wrapped_phase = np.append(phases, phases[0] + 1.0)
    wrapped_value = np.append(values, values[0])
    return float(np.sum((wrapped_value[1:] + wrapped_value[:-1]) / 2 * np.diff(wrapped_phase)))


def thermal_rate(phases, sensitivity, white):
    """Density (1/Hz) of the excess-time rate from one white current source.

    white is the source's one-sided density (A^2/Hz) at each bias point,
    weighted by the square of the sensitivity at the same phase.
    """
    phases, (sensitivity, white) = _check_periodic(phases, sensitivity, white)
    if np.any(white < 0):
        raise IsfError("a noise density is negative")
    return cycle_mean(phases, sensitivity ** 2 * white)


def flicker_rate(phases, sensitivity, flicker, polarity):
    """Flicker coefficient (density coefficient/f) of the excess-time rate from one device.

    flicker is the device's coefficient (A^2, density flicker/f) at each bias
    point. A device's flicker noise is one slow process that scales its
    current, so its amplitude sqrt(flicker) carries the sign of the current
    it adds to the node (+1 for a pull-up, -1 for a pull-down), and the
    cycle mean is taken before squaring.
    """
    phases, (sensitivity, flicker) = _check_periodic(phases, sensitivity, flicker)
    if np.any(flicker < 0):
        raise IsfError("a flicker coefficient is negative")
    if polarity not in (1, -1):
        raise IsfError(f"polarity {polarity!r} must be +1 or -1")
    return cycle_mean(phases, sensitivity * polarity * np.sqrt(flicker)) ** 2


def bias_points(time, nodes, origin, period, phases):
    """Node voltages at each phase after one rising edge of the reference run.

    nodes maps a node name to its waveform on `time`.
    """
    time = np.asarray(time, dtype=float)
    at = origin + np.asarray(phases, dtype=float) * period
    if at.min() < time[0] or at.max() > time[-1]:
        raise IsfError("a bias point lies outside the reference run")
    points = []
    for when in at:
        points.append({node: float(np.interp(when, time, np.asarray(value, dtype=float)))
                       for node, value in nodes.items()})
    return points


def rms_sensitivity(phases, sensitivity):
    return math.sqrt(cycle_mean(phases, np.asarray(sensitivity, dtype=float) ** 2))



# ==============================================================================
# Fine steps near the lock code
# ==============================================================================

def _fine_drivers(band, codes, period, vdd, fine=None):
    """Code sources through 1 kohm: the band fixed, and the fine code stepping
    through `codes` with 10 ps ramps at each segment start. With fine given,
    the fine code is held there and the tracking code steps through `codes`;
    otherwise the tracking code is held at its middle."""
    lines = []
    held = {"band": (band, 5)}
    if fine is None:
        stepped, width = "fine", 8
        held["track"] = (dco.TRACK_MID, 4)
    else:
        stepped, width = "track", 4
        held["fine"] = (fine, 8)
    for name, (code, bits) in held.items():
        for bit in range(bits):
            level = vdd if code >> bit & 1 else 0.0
            lines += [f"V{name}{bit} s{name}{bit} 0 {level:g}", f"R{name}{bit} s{name}{bit} {name}{bit} {{1k*rscale}}"]
    starts = segment_starts(len(codes), period)
    for bit in range(width):
        points = [f"0 {vdd * (codes[0] >> bit & 1):g}"]
        for k in range(1, len(codes)):
            before, after = codes[k - 1] >> bit & 1, codes[k] >> bit & 1
            if before != after:
                points += [f"{starts[k]:.9e} {vdd * before:g}", f"{starts[k] + 10e-12:.9e} {vdd * after:g}"]
        lines += [f"V{stepped}{bit} s{stepped}{bit} 0 PWL({' '.join(points)})",
                  f"R{stepped}{bit} s{stepped}{bit} {stepped}{bit} {{1k*rscale}}"]
    return lines


def segment_starts(count, period):
    """Start of each code's segment. The first one also carries the start-up."""
    return [0.0] + [(START_CYCLES + k * HOLD) * period for k in range(1, count)]


def steps_deck(values, band, codes, period, netlist, data="steps.txt", fine=None):
    """Transient of the DCO stepping through fine codes, or through tracking
    codes at a held fine code. Returns (text, stop)."""
    for code in codes:
        if fine is None:
            dco.check_code(band, code)
        else:
            dco.check_code(band, fine, code)
    if len(codes) < 2:
        raise IsfError("need at least two codes")
    vdd = float(values["vdd"])
    stop = (START_CYCLES + len(codes) * HOLD) * period
    step = period / STEPS_PER_CYCLE
    start = " ".join(f"v(x1.{node})={level * vdd:g}" for node, level in dco.START.items())
    kind = "fine" if fine is None else f"tracking (fine {fine})"
    lines = [f"* dco {kind} steps, band {band}, codes {codes[0]} to {codes[-1]}",
             spice.header(values), f".include {Path(netlist).resolve()}", "Vdda vdda 0 {vdd}",
             *_fine_drivers(band, codes, period, vdd, fine),
             "X1 " + " ".join(["vdda", "0"] + dco.PORTS[2:]) + " dco",
             *dco._loads(),
             f".ic {start}",
             ".option method=trap",
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
             f".meas tran t_end find time at={0.9995 * stop:.6e}",
             ".control", "set wr_singlescale", "run", f"wrdata {data} v(ck_div)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def segment_frequencies(time, value, level, count, period):
    """Frequency of each code segment from its last MEASURE periods.

    The timed edges must start at least one cycle after the code change.
    """
    rises = crossings(time, value, level, "rise")
    starts = segment_starts(count, period) + [(START_CYCLES + count * HOLD) * period]
    result = []
    for k in range(count):
        inside = rises[(rises >= starts[k] + period) & (rises < starts[k + 1])]
        if inside.size < MEASURE + 1:
            raise IsfError(f"code segment {k}: {inside.size} rising edges after settling, "
                           f"{MEASURE + 1} needed; the period guess is off")
        edges = inside[-(MEASURE + 1):]
        result.append(MEASURE / (edges[-1] - edges[0]))
    return np.array(result)


def steps(frequencies):
    """Relative frequency step from each code to the next."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise IsfError("need at least two positive, finite frequencies")
    return frequencies[1:] / frequencies[:-1] - 1


def largest_step(frequencies):
    """Largest relative step between neighbouring codes."""
    return float(np.max(steps(frequencies)))
