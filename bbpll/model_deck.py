# ------------------------------------------------------------------------------
# bbpll/model_deck.py    loop model deck and its stimulus
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/dco.osdi"
COSIM = ROOT / "build/logic/bbpll_ctrl_cosim.so"

REF_PERIOD  = 4e-9
REF_FIRST   = 1e-9
EDGE        = 20e-12
LOGIC_DELAY = 50e-12
STEPS_PER_CYCLE = 30     # worst lock times as at 50 steps at every corner (25 moved tt N = 13 by 0.13 us)

# rst_n rises before the first reference edge, and the logic's reset
# synchroniser holds it in reset through edges 0 and 1, so it acts first at
# edge RESET_CYCLES.
RESET_CYCLES = 2

# The DCO model bounds its time step to land EDGE_STEP past each output
# crossing, so the adc_bridge on its clock fires a fixed CLOCK_LAG after the
# crossing (1 ps bridge floor and the landing) whatever the step. The clock
# nodes carry no capacitor: 0.15 fF behind the 100 ohm output holds a charge
# far below chgtol, so the time step never saw its trap ringing, which after
# a breakpoint left a node on the wrong side of the threshold at the landing
# point and the bridge fired one step late. DIVIDER_LAG is the rest of the
# path to the divider's output event besides rise_delay (flop and gates of the
# core).
EDGE_STEP   = 0.05e-12
CLOCK_LAG   = 1.0495e-12
DIVIDER_LAG = 2.0e-12

# PRESET starts: DIVN in cycle 2 (on the divider from edge 3), PRESET in 3,
# the DCO released at edge 5, the start error set at START_CYCLE
PRESET_DCO_EDGE = 5
START_CYCLE = 10

ADDRESS = dict(CTRL=0x0, DIVN=0x1, GEAR_ACQ=0x2, GEAR_TRK=0x3, PRESET=0x4, MON_CTRL=0x5, STATUS=0x6)

INPUTS = (["rst_n", "ref_d", "late_d", "div_d", "mon_done_d"] + [f"mon_code{k}_d" for k in range(6, -1, -1)]
          + ["reg_we"] + [f"reg_addr{k}" for k in range(3, -1, -1)] + [f"reg_wdata{k}" for k in range(15, -1, -1)])
BAND = [f"band{k}_d" for k in range(4, -1, -1)]
FINE = [f"fine{k}_d" for k in range(7, -1, -1)]
TRACK = [f"track{k}_d" for k in range(3, -1, -1)]
TRACK_MID = 8
STATE = [f"state{k}_d" for k in range(3, -1, -1)]
MONITOR_OUT = ["mon_arm_d", "mon_cal_d"] + [f"mon_trim_a{k}_d" for k in range(5, -1, -1)] \
    + [f"mon_trim_b{k}_d" for k in range(5, -1, -1)]
MONITOR_IN = ["mon_done_d"] + [f"mon_code{k}_d" for k in range(6, -1, -1)]
FLAGS = ["lock_d", "loss_of_lock_d", "band_fail_d", "cal_fail_d", "err_d"]
OUTPUTS = (BAND + FINE + TRACK + [f"div_p{k}_d" for k in range(3, -1, -1)] + ["div_ext_d", "div_restart_d", "out_en_d"]
           + MONITOR_OUT + FLAGS + STATE)
RECORDED = ["rst_n", "div_d", "late_d", "clk_d", "out_en_d", "div_restart_d"] + FLAGS + STATE + BAND + FINE + TRACK


class ModelError(RuntimeError):
    pass


# ==============================================================================
# Register words and write lists
# ==============================================================================

def preset_word(band, fine, track=False, align=False, settled=False):
    if not (0 <= band <= 31 and 0 <= fine <= 255):
        raise ModelError(f"preset codes out of range: band {band}, fine {fine}")
    return band | (fine << 5) | (int(bool(track)) << 13) | (int(bool(align)) << 14) | (int(bool(settled)) << 15)


def gear_word(beta, alpha, code=TRACK_MID):
    if not (0 <= beta <= 15 and 0 <= alpha <= 255 and 0 <= code <= 15):
        raise ModelError(f"gear fields out of range: beta {beta}, alpha {alpha}, code {code}")
    return beta | (alpha << 4) | (code << 12)


def cold_writes(modulus):
    """DIVN, then CTRL.start with no PRESET: band search, fine search, gears."""
    return [(RESET_CYCLES, ADDRESS["DIVN"], modulus), (RESET_CYCLES + 1, ADDRESS["CTRL"], 0x1)]


def preset_writes(modulus, band, fine, gear, ctrl=0x1, settled=False):
    """Writes of a PRESET start in the tracking or the acquisition gear.

    The tracking start is written at START_CYCLE, so the first update uses the
    decision of that cycle. The acquisition start restarts the divider for two
    cycles, so it is written four cycles ahead and the bench's own release
    comes after the logic's. With settled, the tracking start skips the
    coarse tracking gear.
    """
    if gear not in ("track", "acquire"):
        raise ModelError(f"gear must be track or acquire, not {gear!r}")
    start = START_CYCLE if gear == "track" else START_CYCLE - 4
    word = preset_word(band, fine, track=gear == "track", settled=settled and gear == "track")
    return [(RESET_CYCLES, ADDRESS["DIVN"], modulus),
            (RESET_CYCLES + 1, ADDRESS["PRESET"], word),
            (start, ADDRESS["CTRL"], ctrl)]


# ==============================================================================
# Stimulus
# ==============================================================================

def reference_edges(cycles, start_phase=0.0, period=REF_PERIOD, first=REF_FIRST):
    """Rising reference crossings, start_phase in reference periods."""
    if cycles < 2 or not (0.0 <= start_phase < 1.0):
        raise ModelError("need two cycles or more and a start phase in [0, 1)")
    return first + start_phase * period + period * np.arange(cycles)


def check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise ModelError("reference edges must be a list of two finite times or more")
    gaps = np.diff(edges)
    if edges[0] < 2 * EDGE or np.any(gaps < 4 * EDGE):
        raise ModelError("reference edges must start after 40 ps and lie 80 ps apart or more")
    return edges


def reference_pwl(edges, vdd_name="vdd"):
    """PWL points of a 50% reference whose ramps are centred on the edges."""
    points = ["0 0"]
    falls = np.append(0.5 * (edges[:-1] + edges[1:]), edges[-1] + 0.5 * np.median(np.diff(edges)))
    for rise, fall in zip(edges, falls):
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {{{vdd_name}}}",
                   f"{fall - EDGE / 2:.6e} {{{vdd_name}}}", f"{fall + EDGE / 2:.6e} 0"]
    return points


def reset_release(edges):
    """Time at which rst_n rises: midway between time zero and the first edge."""
    return 0.5 * float(check_edges(edges)[0])


def register_table(edges, writes, release=0.0):
    """d_source rows for [rst_n reg_we reg_addr[3:0] reg_wdata[15:0] hold].

    A write is set up midway between the edge before its cycle and the
    cycle's own edge, where the logic samples it. rst_n rises before the
    first edge and the logic stays in reset for RESET_CYCLES cycles. hold
    keeps the divider in restart until release.
    """
    edges = check_edges(edges)
    setup = np.concatenate([[edges[0] - 0.5 * (edges[1] - edges[0])], 0.5 * (edges[:-1] + edges[1:])])
    events = {0.0: (0, 0, 0, 0), reset_release(edges): (1, 0, 0, 0)}
    cycles = [cycle for cycle, _, _ in writes]
    if len(set(cycles)) != len(cycles):
        raise ModelError("two register writes in one cycle")
    for cycle, address, data in writes:
        if not (RESET_CYCLES <= cycle < edges.size - 1):
            raise ModelError(f"write in cycle {cycle} lies outside the run or in reset")
        if not (0 <= address <= 15 and 0 <= data <= 0xFFFF):
            raise ModelError(f"register write ({address}, {data}) out of range")
        events[float(setup[cycle])] = (1, 1, address, data)
        events.setdefault(float(setup[cycle + 1]), (1, 0, 0, 0))

    rows, state = [], (0, 0, 0, 0)
    for time in sorted(set(events) | {float(release)}):
        state = events.get(time, state)
        reset_n, we, address, data = state
        bits = [reset_n, we] + [(address >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [int(time < release)]
        rows.append(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(rows) + "\n"


# The model's decide clock follows the later sampling instant by this much,
# because XSPICE holds each digital delay to at least a picosecond or two
# and the choice between the two samples passes a flop and three gates.
DECIDE_LAG = 10e-12


def sampling_offsets(corner, detector):
    """Sampling instants of the detector model after each reference edge (s).

    The detector decides late when the feedback crosses after the reference
    crossing plus its balance point, which depends on the decision its latch
    holds (balance_early, balance_late); a fit with one balance uses it for
    both. div is the digital feedback, half an edge ahead of its crossing.
    """
    lag = reference_lag(corner) - EDGE / 2
    early = detector.get("balance_early", detector["balance"]) + lag
    late = detector.get("balance_late", detector["balance"]) + lag
    return dict(early=early, late=late, decide=max(early, late) + DECIDE_LAG)


def sample_table(edges, offset):
    """d_source rows of the detector's sampling clock: high from edge + offset for half a period."""
    edges = check_edges(edges)
    rows = ["0.000000000e+00 0s"]
    for rise, following in zip(edges, np.append(edges[1:], edges[-1] + np.median(np.diff(edges)))):
        if rise + offset <= 0:
            raise ModelError("detector sampling instant before time zero")
        rows.append(f"{rise + offset:.12e} 1s")
        rows.append(f"{0.5 * (rise + following) + offset:.12e} 0s")
    return "\n".join(rows) + "\n"


# ==============================================================================
# Deck
# ==============================================================================

def dco_parameters(table, phase0=0.0, t_start=0.0, edge_step=EDGE_STEP):
    """.model parameters of the table DCO."""
    words = ["use_table=1"]
    words += [f"f_lo_{k:02d}={value:.9e}" for k, value in enumerate(table["f_lo"])]
    words += [f"f_hi_{k:02d}={value:.9e}" for k, value in enumerate(table["f_hi"])]
    words += [f"curve_{k}={value:.9e}" for k, value in enumerate(table["curve"])]
    words += [f"bend_{k}={value:.9e}" for k, value in enumerate(table["bend"])]
    if "weights" in table:
        words += [f"weight_{k}={value:.9e}" for k, value in enumerate(table["weights"])]
        words += [f"fine_offset={table['fine_offset']:.9e}"]
    if "track_weight" in table:
        words += [f"track_weight={table['track_weight']:.9e}"]
    if "track_bits" in table:
        words += [f"track_bit_{k}={value:.9e}" for k, value in enumerate(table["track_bits"])]
    words += [f"phase0={phase0:.12f}", f"t_start={t_start:.9e}", f"edge_step={edge_step:.3e}"]
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def low_pins(first, second):
    """Constant digital pins of the divider's two low counts."""
    lines = [f"alow{k} low{k}_d {'low_one' if first >> k & 1 else 'low_zero'}" for k in range(5)]
    lines += [f"anext{k} next{k}_d {'low_one' if second >> k & 1 else 'low_zero'}" for k in range(5)]
    return "\n".join(lines + [".model low_one d_pullup(load=0)", ".model low_zero d_pulldown(load=0)"])


def bus(names):
    return "[" + " ".join(names) + "]"


def divider_delays(fits, modulus, period):
    """rise_delay, fall_delay and the two low counts of the divider core at this N.

    The fit at N = 13 serves N = 13 to 15 (range extension on) and the one at
    N = 26 serves 16 to 26, each keeping its low times in DCO periods. The
    first low count follows the first output period after a restart and the
    second the next one, as the two alternate. A fit with only a duty gives
    both the same. The core holds the output low for whole counts and the
    delays carry the common fraction, so the first edge after a restart keeps
    its place.
    """
    fit = fits["divider"][13 if modulus < 16 else 26]
    if "high_first" in fit:
        lows = [fit["modulus"] - fit["high_first"], fit["modulus"] - fit["high_second"]]
    else:
        lows = [(1.0 - fit["duty"]) * fit["modulus"]] * 2
    counts = [int(round(low)) for low in lows]
    if not all(1 <= count <= modulus - 1 for count in counts):
        raise ModelError(f"divider low times {lows} DCO periods do not fit N = {modulus}")
    rise = fit["delay"] - EDGE / 2 - CLOCK_LAG - DIVIDER_LAG
    while rise <= 1e-13:
        rise += period
    fall = rise + float(np.mean([count - low for count, low in zip(counts, lows)])) * period
    if fall <= 1e-13:
        raise ModelError(f"divider fall delay {fall * 1e12:.2f} ps is not positive")
    return dict(rise_delay=rise, fall_delay=fall, low=counts[0], low_second=counts[1])


def restart_sync(fits):
    """Restart synchroniser flops of the divider, as the transistor fits found them."""
    stages = {int(fit.get("sync", 1)) for fit in fits["divider"].values()}
    if stages != {1}:
        raise ModelError(f"the divider model has one restart flop, the fits found {sorted(stages)}")
    return 1


def deck(corner, fits, modulus, edges, tstop, max_step, phase0=0.0, t_start=0.0, monitor=None,
         registers="registers.txt", sampling="sample", events="events.vcd", extra_recorded=(),
         stop_after_lock=None):
    vdd = corner["vdd"]
    period = 1.0 / (modulus / REF_PERIOD)
    divider = divider_delays(fits, modulus, period)
    offsets = sampling_offsets(corner, fits["detector"])
    # late follows the reference crossing by the fitted resolve time
    resolve = fits["detector"]["resolve"] - (offsets["decide"] - reference_lag(corner))
    if resolve <= 1e-12:
        raise ModelError(f"detector resolve time {fits['detector']['resolve'] * 1e12:.1f} ps lies before "
                         "its decide instant")
    recorded = " ".join(RECORDED + list(extra_recorded))
    pwl = reference_pwl(edges)
    pwl_text = "\n".join("+ " + " ".join(pwl[k:k + 8]) for k in range(0, len(pwl), 8))
    if monitor:
        monitor_text = f".include {Path(monitor['include']).resolve()}\n{monitor['instance']}"
    else:
        monitor_text = "\n".join([f"aidle_{name} {name} monitor_idle" for name in MONITOR_IN]
                                 + [".model monitor_idle d_pulldown(load=0)"])
    return f"""loop model: table DCO, XSPICE divider, detector and gate, logic by d_cosim
{spice.header(corner)}.include {ROOT / 'model/divider.sp'}
.include {ROOT / 'model/detector.sp'}
.include {ROOT / 'model/outbuf.sp'}

* ==============================================================================
* Supply and reference
* ==============================================================================
vdda vdda 0 {{vdd}}
vref ref_source 0 pwl(
{pwl_text} )
rref ref_source ref {{50*rscale}}
cw_ref ref 0 {{0.15f*wire*cscale}}

* ==============================================================================
* DCO
* ==============================================================================
ndco vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ track3 track2 track1 track0 ck_div ck_out dco_fit
.model dco_fit dco
{dco_parameters(fits['dco'], phase0, t_start)}
* No wire capacitor on ck_div or ck_out: behind the 100 ohm output it rang
* under trap steps and moved crossings past the bridge by a step.
aclock [ck_div ck_out] [ck_div_d ck_out_d] clock_sense
.model clock_sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)

* ==============================================================================
* Divider
* ==============================================================================
ahold [div_restart_d hold_d] restart_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
{low_pins(divider['low'], divider['low_second'])}
xdivider ck_div_d div_p3_d div_p2_d div_p1_d div_p0_d div_ext_d restart_d
+ low4_d low3_d low2_d low1_d low0_d next4_d next3_d next2_d next1_d next0_d div_d divb_d divider_model_synced
+ rise_delay={divider['rise_delay']:.6e} fall_delay={divider['fall_delay']:.6e}
adiv [div_d divb_d] [div divb] drive
cw_div div 0 {{0.15f*wire*cscale}}
cw_divb divb 0 {{0.15f*wire*cscale}}

* ==============================================================================
* Detector
* ==============================================================================
asample_early [sample_early_d] sample_early
asample_late  [sample_late_d]  sample_late
adecide       [decide_d]       decide
.model sample_early d_source(input_file="{sampling}_early.txt")
.model sample_late  d_source(input_file="{sampling}_late.txt")
.model decide       d_source(input_file="{sampling}_decide.txt")
xdetector sample_early_d sample_late_d decide_d div_d late_d detector_model resolve={resolve:.4e}

* ==============================================================================
* Logic and monitor
* ==============================================================================
aref [ref] [ref_d] sense
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
aregs {bus(['rst_n', 'reg_we'] + INPUTS[13:] + ['hold_d'])} writes
.model writes d_source(input_file="{registers}")
alogic {bus(INPUTS)}
+ {bus(OUTPUTS)} logic
.model logic d_cosim(simulation="{Path(fits.get('cosim', COSIM)).resolve()}" delay={LOGIC_DELAY:.3e})
{monitor_text}
acodes {bus(BAND + FINE + TRACK)}
+ [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 track3 track2 track1 track0] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
+                       input_load=0)

* ==============================================================================
* Output gate
* ==============================================================================
xoutbuf ck_out_d out_en_d clk_d outbuf_model
aout [clk_d] [clk_out] drive
cload clk_out 0 {{60f*cscale}}

* ==============================================================================
* Run
* ==============================================================================
aflag [lock_d] [lock] drive
.option method=trap
.save v(ref) v(lock)
.tran {max_step:.5e} {tstop:.6e} 0 {max_step:.5e}
.control
{control(vdd, stop_after_lock)}let run_end = time[length(time) - 1]
echo run_end = $&run_end
eprvcd {recorded} > {events}
.endc
.end
"""


def control(vdd, stop_after_lock):
    """Run commands. With stop_after_lock the run ends that long after the lock flag rises."""
    if stop_after_lock is None:
        return "run\n"
    return f"""stop when v(lock) > {vdd / 2}
run
let lock_seen = time[length(time) - 1]
let lock_end = lock_seen + {stop_after_lock:.6e}
echo lock_seen = $&lock_seen
delete all
stop when time > $&lock_end
resume
"""


# ==============================================================================
# Frequency and reference lag
# ==============================================================================

def weighted_code(table, fine):
    """Fine code as the table DCO sees it, with its bit weights if it has them."""
    if "weights" not in table:
        return np.asarray(fine, dtype=float)
    return float(table["fine_offset"]) + weighted_bits(table["weights"], fine, "fine")


def weighted_track(table, track):
    """Tracking code as the table DCO sees it, with its bit weights if it has them."""
    if "track_bits" not in table:
        return np.asarray(track, dtype=float)
    return weighted_bits(table["track_bits"], track, "tracking")


def weighted_bits(weights, code, name):
    """Sum of a whole code's bits, each at its binary weight times its own weight."""
    code = np.asarray(code)
    if not np.all(code == np.round(code)):
        raise ModelError(f"a weighted {name} code must be a whole code")
    code = np.round(code).astype(int)
    weighted = np.zeros(code.shape)
    for k, weight in enumerate(weights):
        weighted = weighted + weight * (1 << k) * ((code >> k) & 1)
    return weighted


def table_frequency(table, band, fine, track=TRACK_MID):
    """Frequency of the table DCO at whole codes, as model/dco.va computes it."""
    band = np.asarray(band, dtype=float)
    tracking = table.get("track_weight", 0.25) * (weighted_track(table, track) - TRACK_MID)
    x = (weighted_code(table, fine) + tracking) / 255.0
    t = band / 31.0
    k0 = np.clip(np.floor(band), 0, 30).astype(int)
    frac = band - k0
    f_lo, f_hi = np.log(np.asarray(table["f_lo"])), np.log(np.asarray(table["f_hi"]))
    log_lo = (1 - frac) * f_lo[k0] + frac * f_lo[k0 + 1]
    log_hi = (1 - frac) * f_hi[k0] + frac * f_hi[k0 + 1]
    curve = table["curve"][0] + table["curve"][1] * t + table["curve"][2] * t * t
    bend = table["bend"][0] + table["bend"][1] * t + table["bend"][2] * t * t
    shape = x + x * (1 - x) * (curve + bend * (x - 0.5))
    return np.exp(log_lo + (log_hi - log_lo) * shape)


def reference_lag(corner):
    """Lag of the reference pin behind its source: 50 ohm into the wire load."""
    return 50 * corner["rscale"] * 0.15e-15 * corner["wire"] * corner["cscale"]
