# ------------------------------------------------------------------------------
# bbpll/model_fits.py    transistor fits of the loop model blocks
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import behaviour, dco, detector, settle, spice
from .behaviour import FitError
from .waveform import crossings

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 4e-9

FINE_BANDS = (0, 16, 31)
FINE_CODES = (64, 128, 192)

# fine codes per tracking code by design, four tracking units to a fine unit
TRACK_WEIGHT = 0.25


# ==============================================================================
# DCO band table
# ==============================================================================

def _table_points(points):
    try:
        rows = [(int(b), int(f), float(q)) for b, f, q in points]
    except (TypeError, ValueError):
        raise FitError("points must be (band, fine, frequency) triples") from None
    for band, fine, freq in rows:
        if not (0 <= band <= 31 and 0 <= fine <= 255):
            raise FitError(f"code out of range: band {band}, fine {fine}")
        if not (math.isfinite(freq) and freq > 0):
            raise FitError(f"band {band}, fine {fine}: frequency {freq} is not finite and positive")
    return rows


def fit_dco_table(points):
    """Band table and fine-code shape of the table DCO from (band, fine, Hz) points.

    Every band needs fine codes 0 and 255. Points at other fine codes fit the
    shape s(x) = x + x (1 - x) (curve + bend (x - 1/2)), x = fine / 255, of
    log frequency between the band ends, with curve and bend polynomials in
    band / 31 of a degree that the bands measured allow (up to 2).
    """
    rows = _table_points(points)
    ends = {}
    for band, fine, freq in rows:
        if fine in (0, 255):
            ends.setdefault((band, fine), []).append(freq)
    f_lo, f_hi = [], []
    for band in range(32):
        if (band, 0) not in ends or (band, 255) not in ends:
            raise FitError(f"band {band} lacks a point at fine 0 or 255")
        f_lo.append(float(np.mean(ends[(band, 0)])))
        f_hi.append(float(np.mean(ends[(band, 255)])))
        if f_hi[-1] <= f_lo[-1]:
            raise FitError(f"band {band}: fine 255 is not faster than fine 0")

    inner = [(band, fine, freq) for band, fine, freq in rows if fine not in (0, 255)]
    bands = sorted({band for band, _, _ in inner})
    codes = sorted({fine for _, fine, _ in inner})
    degree = min(2, len(bands) - 1) if bands else -1
    use_bend = len(codes) >= 2
    curve, bend = [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]
    if degree >= 0:
        design, target = [], []
        for band, fine, freq in inner:
            x, t = fine / 255.0, band / 31.0
            span = math.log(f_hi[band]) - math.log(f_lo[band])
            shape = (math.log(freq) - math.log(f_lo[band])) / span
            powers = [t ** k for k in range(degree + 1)]
            row = [x * (1 - x) * p for p in powers]
            if use_bend:
                row += [x * (1 - x) * (x - 0.5) * p for p in powers]
            design.append(row)
            target.append(shape - x)
        solution, *_ = np.linalg.lstsq(np.array(design), np.array(target), rcond=None)
        curve[:degree + 1] = solution[:degree + 1]
        if use_bend:
            bend[:degree + 1] = solution[degree + 1:]

    table = dict(f_lo=f_lo, f_hi=f_hi, curve=[float(c) for c in curve], bend=[float(c) for c in bend])
    from .model_deck import table_frequency
    if inner:
        model = table_frequency(table, [b for b, _, _ in inner], [f for _, f, _ in inner])
        error = model / np.array([q for _, _, q in inner]) - 1.0
        table["fine_rms_error"] = float(np.sqrt(np.mean(error ** 2)))
        table["fine_max_error"] = float(np.max(np.abs(error)))
    return table


def code_frequencies(error, fine, modulus, ref_period, skip=(), track=None):
    """DCO frequency at each code that held for a whole reference cycle.

    error[k] is the feedback edge less reference edge k (s) and fine[k] the
    code sampled at edge k, which the DCO runs from just after edge k. With
    track given, a code is the pair (fine, track). A cycle (k, k+1] counts
    only when the code at k - 1 equals the code at k, so that no code change
    falls inside it. Cycles ending at an edge in skip (a reference step) are
    left out. Returns code: (Hz, cycles).
    """
    error = np.asarray(error, dtype=float)
    fine = np.asarray(fine)
    if error.ndim != 1 or error.shape != fine.shape or error.size < 3:
        raise FitError("error and fine must be equal records of at least three cycles")
    if track is not None:
        track = np.asarray(track)
        if track.shape != fine.shape:
            raise FitError("track and fine must be equal records")
        codes = [(int(a), int(b)) for a, b in zip(fine, track)]
    else:
        codes = [int(a) for a in fine]
    if not (np.all(np.isfinite(error)) and ref_period > 0 and modulus > 0):
        raise FitError("error, period and modulus must be finite and positive where needed")
    periods = {}
    for k in range(1, error.size - 1):
        if codes[k - 1] != codes[k] or k + 1 in skip:
            continue
        periods.setdefault(codes[k], []).append(ref_period + error[k + 1] - error[k])
    if not periods:
        raise FitError("no code held for a whole reference cycle")
    return {code: (float(modulus / np.mean(values)), len(values)) for code, values in sorted(periods.items())}


def fine_weights(frequencies, table, band):
    """Fine bit weights, tracking weight and code offset that put the table
    DCO on the measured frequencies at the given codes of one band.

    frequencies maps a fine code, or a (fine, track) pair, to (Hz, cycles).
    Only the fine bits that differ between the codes are weighted, the rest
    keep their binary weight, and the tracking weight (fine codes per
    tracking code, nominally 1/4) is fitted only when the tracking code
    differs. The fit is least squares in fine codes, each code weighted by
    the root of its cycles, and of the fits that meet the codes equally well
    the smallest change from the nominal weights is taken. Weighted bits give
    equal steps wherever a bit toggles, so codes such as 142 to 145 can be met
    only on average. Returns (weights, offset, largest miss in fine codes,
    tracking weight).
    """
    fit = code_weights(frequencies, table, band, track_bits=False)
    return fit["weights"], fit["fine_offset"], fit["miss"], fit["track_weight"]


def code_weights(frequencies, table, band, track_bits=True):
    """As fine_weights, with each tracking bit weighted on its own when
    track_bits is set and the bit toggles between the codes.

    A tracking bank whose bits are not in ratio steps unevenly: at tt the
    DCO points stepped 0.66 MHz from track 7 to 8 and 1.1 to 1.35 MHz
    elsewhere, and one tracking weight missed them by 0.095 fine codes
    (65 ppm, 0.26 ps a reference cycle). Returns a dict of weights,
    fine_offset, track_weight (the mean over the bank), track_bits (each
    bit's weight relative to track_weight times its binary weight, absent
    without track_bits) and miss (largest miss in fine codes).
    """
    from .model_deck import TRACK_MID, table_frequency
    plain = {key: value for key, value in table.items()
             if key not in ("weights", "fine_offset", "track_weight", "track_bits")}
    keys = sorted(frequencies)
    pairs = [key if isinstance(key, tuple) else (key, TRACK_MID) for key in keys]
    if not pairs or any(not (0 <= fine <= 255 and 0 <= track <= 15) for fine, track in pairs):
        raise FitError("fine codes missing or out of range")
    grid = np.linspace(0.0, 255.0, 25501)
    curve = table_frequency(plain, np.full(grid.size, band), grid)
    if np.any(np.diff(curve) <= 0):
        raise FitError(f"band {band}: the table does not rise with the fine code")
    targets, cycles = [], []
    for key, (fine, track) in zip(keys, pairs):
        value, count = frequencies[key]
        cycles.append(count)
        if not (math.isfinite(value) and curve[0] <= value <= curve[-1]):
            raise FitError(f"code {key}: {value} Hz is outside band {band} of the table")
        targets.append(float(np.interp(value, curve, grid)))
    fines = [fine for fine, _ in pairs]
    tracks = [track for _, track in pairs]
    centred = np.array([track - TRACK_MID for track in tracks], dtype=float)
    toggled = [k for k in range(8) if len({fine >> k & 1 for fine in fines}) > 1]
    columns = [[fine >> k & 1 for k in toggled] for fine in fines]
    moved = len(set(tracks)) > 1
    track_toggled = [k for k in range(4) if len({track >> k & 1 for track in tracks}) > 1] if track_bits else []
    if track_toggled:
        columns = [row + [track >> k & 1 for k in track_toggled] for row, track in zip(columns, tracks)]
    elif moved:
        columns = [row + [centred[index]] for index, row in enumerate(columns)]
    design = np.array([row + [1.0] for row in columns], dtype=float)
    shift = np.array(targets) - np.array(fines, dtype=float) - TRACK_WEIGHT * centred
    scale = np.sqrt(np.array(cycles, dtype=float))[:, None]
    solution, *_ = np.linalg.lstsq(design * scale, shift * scale[:, 0], rcond=None)
    miss = float(np.max(np.abs(design @ solution - shift)))
    weights = [1.0] * 8
    for index, k in enumerate(toggled):
        weights[k] = 1.0 + solution[index] / (1 << k)
        if weights[k] <= 0:
            raise FitError(f"fine bit {k} would need a weight of {weights[k]:.3f}")
    offset = float(solution[-1])
    fit = dict(weights=[float(weight) for weight in weights], miss=miss)
    if track_toggled:
        # each bit's weight in fine codes; the mean over the bank is the tracking weight
        codes_per_bit = [TRACK_WEIGHT * (1 << k) for k in range(4)]
        for index, k in enumerate(track_toggled):
            codes_per_bit[k] += float(solution[len(toggled) + index])
        if min(codes_per_bit) <= 0:
            raise FitError(f"a tracking bit would need a weight of {min(codes_per_bit):.3f} fine codes")
        track_weight = sum(codes_per_bit) / 15.0
        fit["track_bits"] = [codes / (track_weight * (1 << k)) for k, codes in enumerate(codes_per_bit)]
        # the deck counts the weighted tracking code from TRACK_MID at track_weight
        offset += TRACK_MID * (track_weight - TRACK_WEIGHT)
    else:
        track_weight = TRACK_WEIGHT + (float(solution[len(toggled)]) if moved else 0.0)
    if track_weight <= 0:
        raise FitError(f"the tracking code would need a weight of {track_weight:.3f}")
    fit.update(fine_offset=offset, track_weight=track_weight)
    return fit


def table_preset(table, target_hz):
    """Band and fine code of the table DCO nearest target_hz, well inside the fine range."""
    from .model_deck import table_frequency
    best = None
    for band in range(32):
        codes = np.arange(256)
        freq = table_frequency(table, np.full(256, band), codes)
        if not (freq[0] <= target_hz <= freq[-1]):
            continue
        fine = int(np.argmin(np.abs(freq - target_hz)))
        margin = min(fine, 255 - fine)
        if best is None or margin > best[2]:
            best = (band, fine, margin)
    if best is None:
        raise FitError(f"no band of the table reaches {target_hz / 1e9:.3f} GHz")
    return best[0], best[1]


def scaled_table(table, scale):
    """The band table with every band's frequency times scale."""
    if not (math.isfinite(scale) and 0.5 < scale < 2.0):
        raise FitError(f"table scale {scale} is not a plausible deck over point ratio")
    scaled = dict(table)
    scaled["f_lo"] = [value * scale for value in table["f_lo"]]
    scaled["f_hi"] = [value * scale for value in table["f_hi"]]
    return scaled


def nearest_fine(table, band, target_hz):
    """Band and the fine code of the table nearest target_hz in that band."""
    from .model_deck import table_frequency
    codes = np.arange(256)
    freq = table_frequency(table, np.full(256, band), codes)
    if not freq[0] <= target_hz <= freq[-1]:
        raise FitError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz")
    return band, int(np.argmin(np.abs(freq - target_hz)))


def centred_fine(table, band, fine, measured_hz, target_hz):
    """The fine code nearest target_hz, moved from a code whose deck frequency was measured.

    The table's slope at that code gives the move, because its level may lie
    a code or so off the deck's.
    """
    from .model_deck import table_frequency
    low, high = (fine, fine + 1) if fine < 255 else (fine - 1, fine)
    slope = float(table_frequency(table, band, high) - table_frequency(table, band, low))
    if not (math.isfinite(measured_hz) and slope > 0):
        raise FitError(f"band {band}, fine {fine}: no rising fine slope to centre the code")
    moved = fine + int(round((target_hz - measured_hz) / slope))
    if not 0 <= moved <= 255:
        raise FitError(f"band {band} needs fine code {moved} for {target_hz / 1e9:.4f} GHz")
    return band, moved


def held_points(corner, band, fine, scale, folder, netlist=None, tracks=range(4, 13), fines=(-1, 1), step=None,
                guess=4e9, periods=dco.LAST_EDGE - dco.FIRST_EDGE):
    """DCO point runs at the codes that a run at (band, fine) holds, scaled to the deck.

    The tracking codes at the fine code, and the fine codes either side at
    mid tracking, at the given longest time step. Returns held, mapping
    (fine, track) to (Hz, 1), with the cost.
    """
    from .model_deck import TRACK_MID
    netlist = netlist or spice.netlist()
    codes = [(fine, track) for track in tracks]
    codes += [(fine + shift, TRACK_MID) for shift in fines if 0 <= fine + shift <= 255]
    held, cpu, simulated = {}, 0.0, 0.0
    for code, track in codes:
        point = dco.point(corner, band, code, folder, guess=guess, netlist=netlist, track=track, step=step,
                           periods=periods, early=True)
        guess = point["frequency"]
        held[(code, track)] = (point["frequency"] * scale, 1)
        cpu += point["cpu_s"]
        simulated += point["sim_s"]
    return dict(held=held, cpu_s=cpu, sim_ns=simulated * 1e9, devices=spice.device_count(
        Path(point["deck"]).read_text()))


def measure_dco(corner, folder, netlist=None, log=print):
    """Transistor DCO points: both fine ends of every band, and FINE_CODES at FINE_BANDS."""
    netlist = netlist or spice.netlist()
    points, cpu, simulated = [], 0.0, 0.0
    guess = 1.5e9
    for band in range(32):
        for fine in (0, 255):
            result = dco.point(corner, band, fine, folder, guess=guess, netlist=netlist, early=True)
            points.append((band, fine, result["frequency"]))
            cpu += result["cpu_s"]
            simulated += result["sim_s"]
            guess = result["frequency"] if fine == 0 else guess
    for band in FINE_BANDS:
        low = next(q for b, f, q in points if b == band and f == 0)
        for fine in FINE_CODES:
            result = dco.point(corner, band, fine, folder, guess=low, netlist=netlist, early=True)
            points.append((band, fine, result["frequency"]))
            cpu += result["cpu_s"]
            simulated += result["sim_s"]
    log(f"# dco fit: {len(points)} transistor points, cpu {cpu:.1f} s, sim {simulated * 1e9:.1f} ns")
    return dict(points=points, cpu_s=cpu, sim_ns=simulated * 1e9, devices=spice.device_count(
        Path(result["deck"]).read_text()))


# ==============================================================================
# Divider
# ==============================================================================

# The loop bench runs this deck at 1.9 ps. 2.5 ps moved the fitted delay by
# 0.13 ps at tt and saves a quarter of the run.
DIVIDER_STEP = 2.5e-12

def divider_deck(corner, band, fine, modulus, release, tstop, netlist):
    pins = behaviour.modulus_pins(modulus)
    codes = [(f"band{k}", (band >> k) & 1) for k in range(4, -1, -1)] \
        + [(f"fine{k}", (fine >> k) & 1) for k in range(7, -1, -1)] \
        + [(f"track{k}", (8 >> k) & 1) for k in range(3, -1, -1)] \
        + [(name, bit) for name, bit in zip(["p3", "p2", "p1", "p0", "ext"], pins)]
    sources = "\n".join(f"v{name} {name}_s 0 {{{'vdd' if bit else '0'}}}\nr{name} {name}_s {name} {{1k*rscale}}"
                        for name, bit in codes)
    return f"""divider fit: transistor DCO, divider and retimer, N = {modulus}
{spice.header(corner)}.include {Path(netlist).resolve()}
.include {ROOT / 'spice/divider.sp'}
vdda vdda 0 {{vdd}}
{sources}
vrestart restart_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)
rrestart restart_s restart {{1k*rscale}}
xdco vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ track3 track2 track1 track0 ck_div ck_out dco
xdivider vdda 0 ck_div p3 p2 p1 p0 ext restart div_raw divider
xretimer vdda 0 ck_div div_raw div divb retimer
xbbpd vdda 0 ref div divb late bbpd
vref ref 0 0
cout ck_out 0 {{1f*cscale}}
.ic v(xdco.n1)=0 v(xdco.n2)={{vdd}} v(xdco.n3)=0
.option method=trap
.tran {DIVIDER_STEP:.3e} {tstop:.6e} 0 {DIVIDER_STEP:.3e} uic
.meas tran t_end find time at={0.9995 * tstop:.6e}
.control
set filetype=binary
run
write divider_fit.raw v(ck_div) v(div)
.endc
.end
"""


def fit_divider(corner, band, fine, modulus, folder, netlist=None):
    """Delay from the DCO's ck_div edge to the retimed feedback edge, and its duty,
    on transistors from a divider release to three feedback periods later."""
    netlist = netlist or spice.netlist()
    folder = Path(folder)
    release = 0.5e-9
    tstop = release + 3.15 * REF_PERIOD
    text = divider_deck(corner, band, fine, modulus, release, tstop, netlist)
    result = spice.run(text, folder, f"divider_fit_n{modulus}", tstop=tstop, minutes=10)
    waves = settle.read_raw_binary(folder / "divider_fit.raw")
    (folder / "divider_fit.raw").unlink()
    level = corner["vdd"] / 2
    ticks = crossings(waves["time"], waves["v(ck_div)"], level, "rise")
    rises = crossings(waves["time"], waves["v(div)"], level, "rise")
    falls = crossings(waves["time"], waves["v(div)"], level, "fall")
    rises = rises[rises > release + 0.2e-9]
    falls = falls[falls > rises[0]] if rises.size else falls
    counts = [int(np.count_nonzero((ticks >= a) & (ticks < b))) for a, b in zip(rises[:-1], rises[1:])]
    if any(count != modulus for count in counts):
        raise FitError(f"transistor divider counted {counts} DCO edges a period at N = {modulus}")
    fit = behaviour.fit_restarted_divider(ticks, release + 10e-12, rises, falls, modulus)
    if fit["periods"] < 2:
        raise FitError(f"need two whole feedback periods after the restart at N = {modulus}")
    fit.update(band=band, fine=fine, cpu_s=result["cpu_s"], sim_ns=tstop * 1e9, devices=spice.device_count(text))
    return fit


release_edges = behaviour.release_edges


# ==============================================================================
# Detector
# ==============================================================================
# The bisection deck gives the detector its surroundings in the loop: the
# reference through 50 ohm with 20 ps edges, div and divb from the retimer
# clocked by a DCO-like clock, the monitor's front end idle on ref and div,
# and the wire loads of the analog top. A previous decision of the wanted
# history comes first, with the reference low for the 2 ns that it is low
# in the loop. The floating nodes of the StrongARM keep the charge of that
# evaluation and precharge, which moves the balance by about 0.3 ps against
# a start from a DC point with the latch set by .ic, and by another 0.25 ps
# when the reference is low for 1 ns only. A reference high for 0.5 ns
# before it read the same balance as a whole 4 ns cycle within 0.06 ps.

REF_EDGE       = 20e-12
T_SETTLE       = 0.45e-9     # DC point to the previous reference edge
T_PREVIOUS     = T_SETTLE + 60e-12
PREVIOUS_HIGH  = 0.5e-9      # reference high after the previous edge
REF_LOW        = 2e-9        # reference low before the decided edge, as in the loop
T_REF          = T_PREVIOUS + PREVIOUS_HIGH + REF_LOW
T_STOP         = T_REF + 260e-12
CLOCK_HZ       = 6.5e9       # retimer clock, the DCO at N = 26
CLOCK_LEAD     = 8           # clock periods before each launch
DIV_HIGH       = 6           # clock periods of div high after the previous launch
# Previous div this far on its side of the driver-corrected zero, and
# further when that leaves the previous decision on the wrong side, as at
# ss_hot with doubled wire loads.
PREVIOUS_SKEWS = (3e-12, 8e-12)
DRIVER_GUESS   = 70e-12      # retimer clock to div at the pins, before it is measured
TOLERANCE      = 0.1e-12
BRACKET        = 4e-12       # bisection either side of the driver-corrected zero
WIDE_BRACKET   = 15e-12      # when the first bracket holds no flip
HISTORIES      = ("early", "late")


def _clock_burst(last, count, period):
    """Launch edges of the retimer clock, count of them ending at last."""
    return [last - k * period for k in range(count - 1, -1, -1) if last - k * period >= 30e-12]


class PreviousDecisionError(FitError):
    pass


def detector_deck(corner, skew, netlist, history="early", driver=DRIVER_GUESS, previous_skew=PREVIOUS_SKEWS[0]):
    """One reference edge into the transistor bbpd after a previous decision
    of the given history. The retimer's clock falls skew after the reference
    source starts to rise, so that div rises about driver later."""
    if history not in HISTORIES:
        raise FitError(f"unknown detector history {history!r}")
    period = 1.0 / CLOCK_HZ

    # launches: previous div on its side of the balance, its fall, this div
    previous = T_PREVIOUS - driver + (previous_skew if history == "late" else -previous_skew)
    launch = T_REF + skew
    fall = previous + DIV_HIGH * period
    first = _clock_burst(previous, CLOCK_LEAD + 1, period) + [previous + k * period for k in range(1, DIV_HIGH + 1)]
    second = [edge for edge in _clock_burst(launch, CLOCK_LEAD + 1, period) if edge > fall + period]
    if not second or second[-1] != launch or previous < 30e-12:
        raise FitError(f"skew {skew * 1e12:.1f} ps leaves no clock edge before the decision")

    # the source is the clock's complement, because an inverter drives ck_div
    clock = ["0 {vdd}"]
    for edge in first + second:
        clock += [f"{edge:.6e} 0", f"{edge + REF_EDGE:.6e} {{vdd}}", f"{edge + period / 2:.6e} {{vdd}}",
                  f"{edge + period / 2 + REF_EDGE:.6e} 0"]
    raw, level = ["0 0"], "0"
    for edge in (previous, fall, launch):
        other = "0" if level == "{vdd}" else "{vdd}"
        at = edge - 0.45 * period
        raw += [f"{at:.6e} {level}", f"{at + REF_EDGE:.6e} {other}"]
        level = other
    ref = ["0 0", f"{T_PREVIOUS:.6e} 0", f"{T_PREVIOUS + REF_EDGE:.6e} {{vdd}}",
           f"{T_REF - REF_LOW:.6e} {{vdd}}", f"{T_REF - REF_LOW + REF_EDGE:.6e} 0",
           f"{T_REF:.6e} 0", f"{T_REF + REF_EDGE:.6e} {{vdd}}"]
    junction = "asej=4.32e-15 adej=4.32e-15 psej=3.2e-7 pdej=3.2e-7"
    return f"""bbpd decision at skew {skew * 1e12:.3f} ps, after a {history} decision, previous div {previous_skew * 1e12:.0f} ps off
{spice.header(corner)}.include {Path(netlist).resolve()}
.option method=trap
vdda vdda 0 {{vdd}}
vzero zero 0 0
vref refsrc 0 pwl({' '.join(ref)})
rref refsrc ref {{50*rscale}}
vck cksrc 0 pwl({' '.join(clock)})
nckp ck_div cksrc vdda vdda pmos_rvt nfin=4 l=21n {junction}
nckn ck_div cksrc 0    0    nmos_rvt nfin=4 l=21n {junction}
vraw rawsrc 0 pwl({' '.join(raw)})
rraw rawsrc div_raw {{1k*rscale}}
xretimer vdda 0 ck_div div_raw div divb retimer
xpd      vdda 0 ref div divb late bbpd
xfront   vdda 0 ref div zero zero start stop mon_front
xreset   vdda 0 zero tdc_rst monitor_inv
cw_ck_div  ck_div  0 {{0.15f*wire*cscale}}
cw_div_raw div_raw 0 {{0.15f*wire*cscale}}
cw_div     div     0 {{0.15f*wire*cscale}}
cw_divb    divb    0 {{0.15f*wire*cscale}}
cw_ref     ref     0 {{0.15f*wire*cscale}}
cw_late    late    0 {{0.15f*wire*cscale}}
cw_start   start   0 {{0.15f*wire*cscale}}
cw_stop    stop    0 {{0.15f*wire*cscale}}
cw_tdc_rst tdc_rst 0 {{0.15f*wire*cscale}}
.tran 0.2p {T_STOP + 1e-12:.6e} 0 1p
.meas tran t_end find time at={T_STOP:.6e}
.meas tran t_ref when v(ref)={{vdd/2}} rise=2
.meas tran t_div when v(div)={{vdd/2}} rise=1 from={launch - period / 2:.6e}
.meas tran v_previous find v(late) at={T_REF - 10e-12:.6e}
.meas tran v_late find v(late) at={T_STOP:.6e}
.end
"""


def fit_detector(corner, folder, netlist=None):
    """Balance point (div minus ref crossing at the pins where late flips, s)
    after an early and after a late decision, by bisection, and the time
    from the reference crossing to late for a decision that moves the latch.

    balance is the mean of the two; balance_early applies to an edge whose
    previous decision was early, balance_late to one after a late decision.
    """
    netlist = netlist or spice.netlist()
    vdd = corner["vdd"]
    cost = dict(cpu_s=0.0, sim_ns=0.0, devices=0, runs=0)
    driver = DRIVER_GUESS

    def run(skew, history, extra="", previous_skew=PREVIOUS_SKEWS[0]):
        text = detector_deck(corner, skew, netlist, history, driver, previous_skew).replace(".end\n",
                                                                                              extra + ".end\n")
        result = spice.run(text, folder, f"decision_{history}", tstop=T_STOP, minutes=5)
        cost["cpu_s"] += result["cpu_s"]
        cost["sim_ns"] += T_STOP * 1e9
        cost["devices"] = spice.device_count(text)
        cost["runs"] += 1
        return result["values"]

    # source skew that puts div on ref at the pins
    values = run(0.0, "early")
    driver = values["t_div"] - values["t_ref"]
    balances = {}
    def bisect(history, previous_skew):
        def decide(skew):
            values = run(skew, history, previous_skew=previous_skew)
            if (values["v_previous"] > vdd / 2) != (history == "late"):
                raise PreviousDecisionError(f"the previous decision {previous_skew * 1e12:.0f} ps off at skew "
                                            f"{skew * 1e12:.3f} ps was not {history}")
            late = values["v_late"]
            if 0.1 * vdd < late < 0.9 * vdd:
                raise FitError(f"detector unresolved at skew {skew * 1e12:.3f} ps (late {late:.3f} V)")
            return late > vdd / 2, values["t_div"] - values["t_ref"]
        try:
            return detector.balance_point(decide, -driver - BRACKET, -driver + BRACKET, TOLERANCE)[0]
        except PreviousDecisionError:
            raise
        except ValueError:
            try:
                return detector.balance_point(decide, -driver - WIDE_BRACKET, -driver + WIDE_BRACKET,
                                              TOLERANCE)[0]
            except PreviousDecisionError:
                raise
            except ValueError as error:
                raise FitError(f"detector after a {history} decision: {error}") from None

    previous = {}
    for history in HISTORIES:
        for attempt, previous_skew in enumerate(PREVIOUS_SKEWS):
            try:
                balances[history] = bisect(history, previous_skew)
                previous[history] = previous_skew
                break
            except PreviousDecisionError:
                if attempt == len(PREVIOUS_SKEWS) - 1:
                    raise

    # late timed for a late decision that leaves an early latch
    skew = balances["early"] - driver + TOLERANCE
    try:
        values = run(skew, "early", f".meas tran t_late when v(late)={vdd / 2} rise=1 from={T_REF:.6e}\n",
                     previous["early"])
    except spice.SimulationError as error:
        if "t_late" not in str(error):
            raise
        raise FitError("late did not rise for a late decision after an early one") from None
    resolve = values["t_late"] - values["t_ref"]
    return dict(balance=0.5 * (balances["early"] + balances["late"]), balance_early=balances["early"],
                balance_late=balances["late"], resolve=resolve, tolerance=TOLERANCE,
                previous_skew_early=previous["early"], previous_skew_late=previous["late"], **cost)
