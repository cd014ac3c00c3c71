# ------------------------------------------------------------------------------
# bbpll/dco.py    DCO point runs, band overlap, steps and pushing
# ------------------------------------------------------------------------------
import math
from pathlib import Path

from bbpll import picks, spice

PORTS = ("vdda vss band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
         "track3 track2 track1 track0 ck_div ck_out").split()
BANDS = 32
FINES = 256
TRACKS = 16
TRACK_MID = 8

# Ring nodes inside the cell and their start-up values, as fractions of vdd
START = {"n1": 0.0, "n2": 1.0, "n3": 0.0}

# Rising edges of ck_div: skip the start-up, then average over five periods
FIRST_EDGE = 4
LAST_EDGE = 9

# Longest time step. 8 ps ran clean at band 0 at tt and ss_hot and moved f
# by 0.04% against 2.5 ps; a 17 ps step stopped with "timestep too small".
MAX_STEP = 8e-12

# Time steps a guessed period
STEPS = 60

# vdda offset either way of nominal for the pushing runs
SUPPLY_STEP = 5e-3


class DcoError(ValueError):
    pass


# ==============================================================================
# Deck of one operating point
# ==============================================================================

def _code_sources(band, fine, track=TRACK_MID):
    lines = []
    for name, code, bits in (("band", band, 5), ("fine", fine, 8), ("track", track, 4)):
        for bit in range(bits):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"V{name}{bit} s{name}{bit} 0 {level}")
            lines.append(f"R{name}{bit} s{name}{bit} {name}{bit} {{1k*rscale}}")
    return lines


def _loads():
    # ck_div sees the divider's first TSPC cell and the retimer clock (two
    # inverters of nfin=2), ck_out the output buffer's first stage (one).
    lines = []
    pairs = [("ck_div", "ld1"), ("ck_div", "ld2"), ("ck_out", "lo1")]
    for index, (net, out) in enumerate(pairs):
        area = 1.08e-15 * 2
        perimeter = 80e-9 * 2
        junction = f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
        lines.append(f"Nload{index}p {out} {net} vdda vdda pmos_rvt nfin=2 l=21n {junction}")
        lines.append(f"Nload{index}n {out} {net} 0 0 nmos_rvt nfin=2 l=21n {junction}")
        lines.append(f"Cload{index} {out} 0 {{0.15f*wire*cscale}}")
    return lines


def deck(values, band, fine, period, netlist=None, step=None, track=TRACK_MID, steps=STEPS, supply=None,
         periods=LAST_EDGE - FIRST_EDGE, early=False):
    """Deck text of one (band, fine, track) point, sized for a guessed period.

    supply (V) moves vdda alone, for the cell and its load inverters. The
    code sources stay at {vdd}, because the codes come from the logic.
    early drops the supply measure and stops the run at the guessed time of
    the last timed edge (see early_stop).
    """
    check_code(band, fine, track)
    if not period > 0:
        raise DcoError(f"period guess {period} is not positive")
    netlist = Path(netlist or spice.netlist()).resolve()
    last = FIRST_EDGE + periods
    stop = period * (last + 2)
    window = (period * FIRST_EDGE, period * last)
    step = min(step or period / steps, MAX_STEP)
    if early:
        stop = early_stop(period, last, step, stop)
    rail = rail_voltage(values, supply)
    start = " ".join(f"v(x1.{node})={level * rail:g}" for node, level in START.items())
    half = rail / 2

    # A literal vdda holds under signoff too, whose header sets its own vdd.
    source = "Vdda vdda 0 {vdd}" if supply is None else f"Vdda vdda 0 {rail:.6g}"
    lines = [
        f"* dco point band {band} fine {fine} track {track}",
        spice.header(values),
        f".include {netlist}",
        source,
        *_code_sources(band, fine, track),
        "X1 " + " ".join(["vdda", "0"] + PORTS[2:]) + " dco",
        *_loads(),
        f".ic {start}",
        ".option method=trap",
        f".tran {step:.4g} {stop:.4g} uic",
        f".meas tran t_first when v(ck_div)={half:g} rise={FIRST_EDGE}",
        f".meas tran t_last when v(ck_div)={half:g} rise={last}",
        f".meas tran span trig v(ck_div) val={half:g} rise={FIRST_EDGE} targ v(ck_div) val={half:g} rise={last}",
        f".meas tran supply avg i(vdda) from={window[0]:.6g} to={window[1]:.6g}",
        f".meas tran t_end find time at={stop * 0.9995:.6g}",
        ".end",
    ]
    if early:
        lines = [line for line in lines if not line.startswith(".meas tran supply")]
    return "\n".join(lines) + "\n", stop


def early_stop(period, last, step, stop):
    """Stop time of a run that needs no power, at most the full stop.

    In the dco, divider and noise benches rising edge 9 of ck_div came at
    8.6 guessed periods at the latest, so a run can end at the guessed time
    of its last timed edge. A ring slower than that misses the edge and is
    rerun at full length (see point). ngspice takes its first and its
    longest time step from tstop when tstop is under 100 steps, so a run is
    never cut below that, to keep every time step before the stop unchanged.
    """
    return min(stop, max(period * last, 100 * step))


def rail_voltage(values, supply=None):
    """vdda of a point run: the corner's vdd, or the moved supply."""
    rail = float(values["vdd"] if supply is None else supply)
    if not (math.isfinite(rail) and 0.3 < rail < 1.0):
        raise DcoError(f"vdda {rail} V outside 0.3 to 1.0 V")
    return rail


def check_code(band, fine, track=TRACK_MID):
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise DcoError(f"band {band!r} outside 0..{BANDS - 1}")
    if not (isinstance(fine, int) and 0 <= fine < FINES):
        raise DcoError(f"fine {fine!r} outside 0..{FINES - 1}")
    if not (isinstance(track, int) and 0 <= track < TRACKS):
        raise DcoError(f"track {track!r} outside 0..{TRACKS - 1}")


# ==============================================================================
# Point runs
# ==============================================================================

def point(values, band, fine, folder, guess=4e9, netlist=None, track=TRACK_MID, steps=STEPS, supply=None,
          step=None, periods=LAST_EDGE - FIRST_EDGE, early=False):
    """Frequency (Hz), supply power (W), CPU and simulated time of one point.

    The window is sized from the guessed frequency, and the supply current
    is averaged over five guessed periods, so pass a close guess when the
    power matters. A ring slower than the guess leaves edges missing, and
    the run is repeated with a window 1.6 times longer. A time step that
    collapses is retried with a step four times finer. supply moves vdda
    alone (see deck). step fixes the longest time step in place of a
    share of the period, for points that must match another deck's, and
    periods sets how many periods the frequency is taken over. early gives
    no power (None). An early run that misses an edge is first repeated at
    full length with the same time step, so that it gives the frequency of
    a run without early.
    """
    period = 1.0 / guess
    fixed = step
    rail = rail_voltage(values, supply)
    name = f"dco_b{band:02d}_f{fine:03d}_t{track:02d}"
    if supply is not None:
        name += f"_v{rail * 1e3:.1f}".replace(".", "p")
    for attempt in range(5):
        text, stop = deck(values, band, fine, period, netlist, step, track, steps, supply, periods, early)
        picks.check_passives(text)
        try:
            result = spice.run(text, folder, name, tstop=stop, minutes=5)
        except spice.SimulationError as error:
            message = str(error)
            if attempt == 4:
                raise
            if early and ("t_last" in message or "span" in message):
                early = False
            elif "t_first" in message or "t_last" in message or "span" in message:
                period *= 1.6
            elif "Timestep too small" in message:
                step = (fixed or min(period / steps, MAX_STEP)) / 4
            else:
                raise
            continue
        measures = result["values"]
        # The log prints about seven digits, so two absolute edge times near
        # 1 ns would resolve f only to 0.0013%, a tenth of a tracking LSB.
        span = measures["span"]
        if not span > 0:
            raise DcoError(f"{name}: edges out of order")
        frequency = periods / span
        power = -measures["supply"] * rail if "supply" in measures else None
        return dict(frequency=frequency, power=power, cpu_s=result["cpu_s"], sim_s=stop,
                    deck=result["deck"], supply=rail)


def frequency(values, band, fine, folder, guess=4e9, netlist=None, track=TRACK_MID):
    """Frequency (Hz) of the transistor DCO at one code and corner."""
    return point(values, band, fine, folder, guess, netlist, track)["frequency"]


# ==============================================================================
# Supply pushing
# ==============================================================================

def supplies(values, step=SUPPLY_STEP):
    """vdda below and above the corner's nominal for the two pushing runs."""
    vdd = rail_voltage(values)
    return rail_voltage(values, vdd - step), rail_voltage(values, vdd + step)


def supply_gain(f_low, f_high, v_low, v_high):
    """Supply gain K_v (Hz/V) from two runs at one code, signed."""
    try:
        f_low, f_high, v_low, v_high = (float(value) for value in (f_low, f_high, v_low, v_high))
    except (TypeError, ValueError):
        raise DcoError("pushing runs must give numbers") from None
    if not all(math.isfinite(value) for value in (f_low, f_high, v_low, v_high)):
        raise DcoError("pushing runs hold a value that is not finite")
    if not (f_low > 0 and f_high > 0):
        raise DcoError(f"frequencies {f_low} and {f_high} Hz must be positive")
    if not v_high > v_low:
        raise DcoError(f"supply {v_high} V of the upper run is not above {v_low} V")
    return (f_high - f_low) / (v_high - v_low)


def pushing_pct_per_10mv(f_low, f_high, v_low, v_high):
    """Frequency change per 10 mV of vdda, in % of the mean of the two runs."""
    gain = supply_gain(f_low, f_high, v_low, v_high)
    return gain * 10e-3 / ((f_low + f_high) / 2) * 100.0


# ==============================================================================
# Band table figures
# ==============================================================================

def _check_table(low, high):
    low = [float(value) for value in low]
    high = [float(value) for value in high]
    if len(low) != len(high) or len(low) < 2:
        raise DcoError("band tables must have equal length, at least two bands")
    for band, (slow, fast) in enumerate(zip(low, high)):
        if not (math.isfinite(slow) and math.isfinite(fast) and slow > 0):
            raise DcoError(f"band {band}: frequency not finite or not positive")
        if fast <= slow:
            raise DcoError(f"band {band}: fine code 255 is not faster than fine code 0")
    for band in range(1, len(low)):
        if low[band] <= low[band - 1]:
            raise DcoError(f"band {band} at fine code 0 is not faster than band {band - 1} "
                           f"({low[band] / 1e9:.4g} against {low[band - 1] / 1e9:.4g} GHz)")
        if high[band] <= high[band - 1]:
            raise DcoError(f"band {band} at fine code 255 is not faster than band {band - 1} "
                           f"({high[band] / 1e9:.4g} against {high[band - 1] / 1e9:.4g} GHz)")
    return low, high


def overlaps_pct(low, high):
    """Overlap of each band with the next, as % of the narrower fine range.

    low[b] and high[b] are the frequencies of band b at fine codes 0 and 255.
    """
    low, high = _check_table(low, high)
    result = []
    for band in range(len(low) - 1):
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        result.append((high[band] - low[band + 1]) / narrower * 100.0)
    return result


def overlap_min_pct(low, high):
    return picks.smallest(overlaps_pct(low, high), "band overlaps")


def fine_step_pct(slow, fast, steps=FINES - 1):
    """Mean fine LSB of one band as % of frequency, from its two ends."""
    slow, fast = float(slow), float(fast)
    if not (slow > 0 and fast > slow and math.isfinite(fast)):
        raise DcoError(f"code range {slow} to {fast} is not increasing")
    return ((fast / slow) ** (1.0 / steps) - 1.0) * 100.0


def track_step_pct(slow, fast, steps=TRACKS - 1):
    """Mean tracking LSB as % of frequency, from the two ends of the bank."""
    return fine_step_pct(slow, fast, steps)


def nearest_band(low, high, target):
    """Band whose fine range holds target with the most margin, and its fine code."""
    low, high = _check_table(low, high)
    inside = [band for band in range(len(low)) if low[band] <= target <= high[band]]
    if not inside:
        raise DcoError(f"no band reaches {target / 1e9:.3f} GHz")

    def margin(band):
        return min(target - low[band], high[band] - target) / (high[band] - low[band])

    band = max(inside, key=margin)
    fraction = math.log(target / low[band]) / math.log(high[band] / low[band])
    return band, round(fraction * (FINES - 1))


def fine_code_for(points, target):
    """Fine code nearest target, interpolated between the two measured codes that bracket it.

    points maps fine code to measured frequency within one band.
    """
    codes = sorted(points)
    if len(codes) < 2:
        raise DcoError("need at least two fine codes to interpolate")
    for code in codes:
        check_code(0, code)
    frequencies = [points[code] for code in codes]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise DcoError("frequency does not rise with the fine code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise DcoError(f"{target / 1e9:.3f} GHz is outside the measured fine range")
    for (code_a, f_a), (code_b, f_b) in zip(zip(codes, frequencies), zip(codes[1:], frequencies[1:])):
        if f_a <= target <= f_b:
            return round(code_a + (target - f_a) / (f_b - f_a) * (code_b - code_a))
