# ------------------------------------------------------------------------------
# bbpll/lockrun.py    transistor loop run started in lock
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import behaviour, spice
from .loop import (average_power, count_errors, cycle_offsets, decode, feedback_periods, lock_rule,
                   sign_check, static_error)
from .settle import EDGE, LOGIC_DELAY, REF_FIRST, REF_PERIOD, STATUS_OUTPUTS, bus, read_raw_binary
from .waveform import WaveformError, crossings

ROOT = Path(__file__).resolve().parent.parent

# Register timeline, in reference cycles from the first reference edge. rst_n
# rises before that edge, and the logic's reset synchroniser holds it in reset
# through edges 0 and 1. The logic puts the PRESET band on the DCO one edge
# after the write and the fine code two edges after it. CTRL.start follows one
# cycle later, in the first cycle in lock, so that the DCO runs a whole cycle
# at the preset codes first.
RESET_RELEASE = REF_FIRST / 2
RESET_CYCLES  = 2
PRESET_CYCLE  = 2
CODES_CYCLE   = 4
START_CYCLE   = 5

# The edges up to LEAD_EDGES come 1 ns apart. The logic only counts them,
# and the deck's cost follows simulated time, so this saves 9 ns of each
# run. The cycles from the band change to the start stay whole, so that
# the probe times the DCO between the band and the fine change, and the DCO
# runs the cycle before the start at the preset codes with the divider's
# release inside it. With the band change 1 ns before the fine change, the
# start at ss_hot missed the detector's balance by 6.8 ps.
LEAD_PERIOD = 1e-9
LEAD_EDGES  = CODES_CYCLE - 1

ADDRESS_CTRL, ADDRESS_GEAR_TRK, ADDRESS_PRESET, ADDRESS_MON_CTRL = 0x0, 0x3, 0x4, 0x5
GEAR_TRK_GAINS = 0x041    # GEAR_TRK's reset gains: beta 1, alpha 4

# The hold reaches the divider's restart pin through the or gate and the
# logic's drive bridge, whose ramp is centred this long after the release.
RESTART_LAG = 1e-12 + EDGE / 2

# ring start-up state of the whole deck
IC = ".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.xdco.n3)=0"

# codes that the logic drives from its first reference edge until the start
RESET_BAND, RESET_FINE = 16, 128
TRACK_MID = 8

# The deck's time points sit at the max step, so its CPU follows 1/MAX_STEP.
# At 2.5 and 3 ps the start missed its target by 7 to 10 ps at ff_cold.
MAX_STEP = 1.9e-12

# analog power is averaged over at least this many whole reference cycles
POWER_CYCLES = 4

CODE_BITS = ([f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]
             + [f"track{k}" for k in range(3, -1, -1)]
             + [f"div_p{k}" for k in range(3, -1, -1)] + ["div_ext", "div_restart", "out_en", "mon_arm", "mon_cal"]
             + [f"mon_trim_a{k}" for k in range(5, -1, -1)] + [f"mon_trim_b{k}" for k in range(5, -1, -1)])
FLAG_BITS = ["lock", "loss_of_lock"]
MON_CODE = [f"mon_code{k}" for k in range(6, -1, -1)]


class LockRunError(RuntimeError):
    pass


# ==============================================================================
# Register writes
# ==============================================================================

def preset_word(band, fine, settled=False):
    """PRESET: band in 4:0, fine in 12:5, start in the tracking gear in 13, the fine one with 15."""
    if not (0 <= band <= 31 and 0 <= fine <= 255):
        raise LockRunError(f"preset codes out of range: band {band}, fine {fine}")
    return band | (fine << 5) | (1 << 13) | (int(settled) << 15)


def code_word(fine, track):
    """Fine and tracking codes as one word in tracking LSB, four to a fine code."""
    return 4 * np.asarray(fine, dtype=int) + np.asarray(track, dtype=int) - TRACK_MID


def monitor_run_word(trim_a, trim_b):
    """MON_CTRL: run in 1, the fewest samples (four) in 3:2, trims in 9:4 and 15:10."""
    return (1 << 1) | ((trim_a & 0x3F) << 4) | ((trim_b & 0x3F) << 10)


def edge_time(cycle, ref_first=REF_FIRST):
    """Time of reference edge cycle (fractions allowed) with edge 0 at ref_first, before any step."""
    lead = min(cycle, LEAD_EDGES)
    return ref_first + lead * LEAD_PERIOD + max(cycle - LEAD_EDGES, 0) * REF_PERIOD


def reference_edges(shift, count, step=0.0, step_index=None):
    """Rising reference edges: the first at REF_FIRST, the rest moved by shift.

    The logic takes its reset codes at the first edge, so that edge stays
    put and the DCO runs the same way up to it in every run.
    A phase step moves every edge from step_index on by step.
    """
    edges = np.array([edge_time(k) for k in range(count)])
    edges[1:] += shift
    if step_index is not None:
        if not 1 <= step_index < count:
            raise LockRunError(f"phase step at edge {step_index} outside the {count} edges")
        edges[step_index:] += step
    return edges


def stimulus(ref_first, writes, release):
    """d_source lines for [rst_n reg_we reg_addr[3:0] reg_wdata[15:0] hold].

    writes maps a reference cycle to (address, data). A write is set up at the
    falling reference edge before its cycle's rising edge, ref_first being
    where cycle 0 would lie after the shift. rst_n rises at RESET_RELEASE,
    before the first edge, which the shift leaves in place. hold keeps the
    divider in restart until release, which sets the start phase.
    """
    events = {0.0: (0, 0, 0, 0), RESET_RELEASE: (1, 0, 0, 0)}
    for cycle, (address, data) in sorted(writes.items()):
        if cycle < RESET_CYCLES:
            raise LockRunError("a register write during reset")
        events[edge_time(cycle - 0.5, ref_first)] = (1, 1, address, data)
        events.setdefault(edge_time(cycle + 0.5, ref_first), (1, 0, 0, 0))
    lines, state = [], (0, 0, 0, 0)
    for time in sorted(set(events) | {release}):
        state = events.get(time, state)
        reset_n, we, address, data = state
        bits = [reset_n, we] + [(address >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [int(time < release)]
        lines.append(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


# ==============================================================================
# Deck
# ==============================================================================

def reference_pwl(edges, tstop):
    """PWL text of a 50% reference with 20 ps edges, rising at the given times."""
    points = ["0 0"]
    periods = np.append(np.diff(edges), REF_PERIOD)
    for edge, period in zip(edges, periods):
        if edge - EDGE / 2 >= tstop:
            break
        fall = edge + min(period, REF_PERIOD) / 2
        points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {{vdd}}",
                   f"{fall - EDGE / 2:.6e} {{vdd}}", f"{fall + EDGE / 2:.6e} 0"]
    return "\n+ ".join(points)


def monitor_text(tdc):
    """Include lines of the monitor, or its front end alone in place of it.

    Without the TDC the front end still loads the reference and feedback as
    in the full top, and the outputs that the TDC would drive are held low.
    """
    if tdc:
        return f".include {ROOT / 'spice/tdc.sp'}\n.include {ROOT / 'spice/monitor.sp'}"
    codes = " ".join(f"c{k}" for k in range(6, -1, -1))
    held = "\n".join(f"r{name} {name} vss {{1k*rscale}}" for name in ["done"] + codes.split())
    return f"""* monitor front end, vernier TDC left out
.subckt monitor vdda vss ref div arm cal
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done {codes}
xfront vdda vss ref div arm cal start stop mon_front
xreset vdda vss arm tdc_rst monitor_inv
cw_start   start   0 {{0.15f*wire*cscale}}
cw_stop    stop    0 {{0.15f*wire*cscale}}
cw_tdc_rst tdc_rst 0 {{0.15f*wire*cscale}}
{held}
.ends monitor"""


def deck(corner, netlist, cosim_lib, tstop, ref_edges, ic, saved, stimulus_file, raw, max_step=MAX_STEP, tdc=True):
    """The whole transistor deck: analog top, logic by d_cosim, 50 ohm reference, 60 fF load.

    With tdc False the monitor's vernier TDC is left out, which takes a
    quarter of the transistors and of the CPU.
    """
    ports = ["ref", "clk_out"] + CODE_BITS[:21] + ["div_ext", "div_restart", "out_en", "late", "div_clk",
                                                   "mon_arm", "mon_cal"] \
        + [f"mon_trim_a{k}" for k in range(5, -1, -1)] + [f"mon_trim_b{k}" for k in range(5, -1, -1)] \
        + ["mon_done"] + MON_CODE
    logic_in = ["rst_n_d", "ref_d", "late_d", "div_clk_d", "mon_done_d"] + [f"{name}_d" for name in MON_CODE] \
        + ["reg_we_d"] + [f"reg_addr{k}_d" for k in range(3, -1, -1)] + [f"reg_wdata{k}_d" for k in range(15, -1, -1)]
    logic_out = [f"{name}_d" for name in CODE_BITS + FLAG_BITS] + STATUS_OUTPUTS
    driven = [f"{name}_d" if name != "div_restart" else "div_restart_any_d" for name in CODE_BITS + FLAG_BITS]
    sources = ["rst_n_d", "reg_we_d"] + [f"reg_addr{k}_d" for k in range(3, -1, -1)] \
        + [f"reg_wdata{k}_d" for k in range(15, -1, -1)] + ["hold_d"]
    return f"""bbpll loop on transistors, started in lock
{spice.header(corner)}.include {Path(netlist).resolve()}
.include {ROOT / 'spice/divider.sp'}
{monitor_text(tdc)}
.include {ROOT / 'spice/bbpll_analog.sp'}

* ==============================================================================
* Supply, reference through 50 ohm, fabric load
* ==============================================================================
vdda vdda 0 {{vdd}}
vref ref_source 0 pwl(
+ {reference_pwl(ref_edges, tstop)})
rref ref_source ref {{50*rscale}}
cload clk_out 0 {{60f*cscale}}

* ==============================================================================
* Analog top
* ==============================================================================
xtop vdda 0 {' '.join(ports)}
+ bbpll_analog

* ==============================================================================
* Logic through d_cosim
* ==============================================================================
asense {bus(['ref', 'late', 'div_clk', 'mon_done'] + MON_CODE)}
+ {bus(['ref_d', 'late_d', 'div_clk_d', 'mon_done_d'] + [f'{name}_d' for name in MON_CODE])} sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
aregs {bus(sources)} writes
.model writes d_source(input_file="{stimulus_file}")
alogic {bus(logic_in)}
+ {bus(logic_out)} logic
.model logic d_cosim(simulation="{Path(cosim_lib).resolve()}" delay={LOGIC_DELAY:.3e})
* The bench's hold is or-ed into the logic's restart to set the start phase.
ahold [div_restart_d hold_d] div_restart_any_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
adrive {bus(driven)}
+ {bus(CODE_BITS + FLAG_BITS)} drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
+                       input_load=0)

* ==============================================================================
* Run
* ==============================================================================
{ic}
.option method=trap
.option klu
.tran {max_step:.3e} {tstop:.6e} 0 {max_step:.3e} uic
.meas tran t_end find time at={0.9995 * tstop:.6e}
.save {' '.join(saved)}
.control
set filetype=binary
run
write {raw} {' '.join(saved)}
.endc
.end
"""


SAVED = (["v(ref)", "v(div_clk)", "v(late)", "v(clk_out)", "v(xtop.ck_div)", "v(xtop.divb)", "v(mon_done)",
          "v(mon_arm)", "v(lock)", "i(vdda)"]
         + [f"v({name})" for name in [f"fine{k}" for k in range(7, -1, -1)] + [f"track{k}" for k in range(3, -1, -1)]
                                       + [f"band{k}" for k in range(4, -1, -1)]]
         + [f"v({name})" for name in MON_CODE] + ["v(xtop.xmonitor.start)", "v(xtop.xmonitor.stop)"])


# ==============================================================================
# Waveforms
# ==============================================================================

def _vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise LockRunError(f"vector {name} missing from the waveform file")
    return waves[key]


def _rises(waves, name, vdd):
    return crossings(_vector(waves, "time"), _vector(waves, name), vdd / 2, "rise")


def _bus_at(waves, names, instants, vdd):
    time = _vector(waves, "time")
    levels = np.column_stack([np.interp(instants, time, _vector(waves, f"v({name})")) for name in names])
    return decode(levels, vdd / 2)


def code_changes(probe, vdd, after, before):
    """First and last instants at which a band or fine bit switches in (after, before)."""
    time = _vector(probe, "time")
    instants = []
    for name in [f"v(band{k})" for k in range(5)] + [f"v(fine{k})" for k in range(8)]:
        edges = crossings(time, _vector(probe, name), vdd / 2, "both")
        instants += list(edges[(edges > after) & (edges < before)])
    if not instants:
        raise LockRunError("the codes never leave their reset values in the probe run")
    return min(instants), max(instants)


def start_phase(probe, vdd, release, modulus, target, ratio=1.0):
    """Release time and reference shift that put the first feedback edge target after the start edge.

    The probe run holds the divider until release, with the reference
    unshifted. The count of DCO edges from release to the first feedback
    edge and that edge's delay after the DCO edge that clocked it give the
    error for any other release at the same phase to the DCO. Whole DCO
    periods go into the release, the rest into a shift of every reference
    edge after the first. The logic moves the band and then the fine code
    from their reset values (first change c1, last c2), and the shift moves
    both. With ratio the main run's preset frequency over the probe's, a DCO
    edge at t moves to t + shift * (1 - f_reset / f_middle) between c1 and c2,
    and to c2 + (t - c2) / ratio + shift * (1 - f_reset / f_main) after c2.
    """
    ticks = _rises(probe, "v(xtop.ck_div)", vdd)
    feedback = _rises(probe, "v(div_clk)", vdd)
    feedback = feedback[feedback > release]
    if feedback.size == 0:
        raise LockRunError("no feedback edge after the divider release in the probe run")
    first_after = int(np.searchsorted(ticks, release))
    clocking = int(np.searchsorted(ticks, feedback[0])) - 1
    count = clocking - first_after
    delay = feedback[0] - ticks[clocking]
    if count < modulus - 3 or count > modulus + 3:
        raise LockRunError(f"{count} DCO edges from release to the first feedback edge, N = {modulus}")

    def frequency(low, high):
        inside = ticks[(ticks > low) & (ticks < high)]
        if inside.size < 3:
            raise LockRunError("too few DCO edges between the code changes in the probe run")
        return (inside.size - 1) / (inside[-1] - inside[0])

    first, last = code_changes(probe, vdd, REF_FIRST + 0.5e-9, feedback[0])
    f_reset = frequency(REF_FIRST + 0.5e-9, first - 0.05e-9)
    f_middle = frequency(first + 0.5e-9, last - 0.05e-9) if last - first > 1.5e-9 else f_reset
    f_main = ratio * frequency(last + 0.5e-9, feedback[0] + 1e-12)

    def moved(tick, shift):
        if tick <= first:
            return tick
        if tick <= last:
            return tick + shift * (1.0 - f_reset / f_middle)
        return last + (tick - last) / ratio + shift * (1.0 - f_reset / f_main)

    start_edge = edge_time(START_CYCLE)
    if ticks[clocking] <= last:
        raise LockRunError("the first feedback edge of the probe run was clocked before the preset codes")
    best = None
    for index in range(first_after - 4, first_after + 5):
        if index < 1 or index + count >= ticks.size:
            continue
        # solve moved(tick, shift) + delay = start_edge + shift + target for shift
        shift = (moved(ticks[index + count], 0.0) + delay - start_edge - target) * f_main / f_reset
        if 0 <= shift < 1.5 / f_main and (best is None or shift < best[0]):
            best = (shift, index)
    if best is None:
        raise LockRunError("no release and shift reach the target start error")
    shift, index = best
    # The release keeps the probe's phase to the DCO edge before it, because
    # the divider's restart synchroniser decides which edge is counted first.
    lead = release - ticks[first_after - 1]
    return dict(release=float(moved(ticks[index - 1], shift) + lead), shift=float(shift),
                period=float(1.0 / f_main), count=count, delay=float(delay), frequency=float(f_reset),
                f_middle=float(f_middle), f_main=float(f_main), changes=(float(first), float(last)))


def cycles(waves, vdd, first_edge):
    """Per reference cycle from first_edge: error (s), late, fine, track, band, lock."""
    time = _vector(waves, "time")
    ref_edges = _rises(waves, "v(ref)", vdd)
    ref_edges = ref_edges[ref_edges > first_edge - REF_PERIOD / 2]
    feedback = _rises(waves, "v(div_clk)", vdd)
    errors = cycle_offsets(ref_edges, feedback, REF_PERIOD)
    sample = ref_edges + REF_PERIOD - 0.25e-9
    keep = sample < time[-1]
    ref_edges, errors, sample = ref_edges[keep], errors[keep], sample[keep]
    late = (np.interp(sample, time, _vector(waves, "v(late)")) > vdd / 2).astype(int)
    lock = (np.interp(sample, time, _vector(waves, "v(lock)")) > vdd / 2).astype(int)
    fine = _bus_at(waves, [f"fine{k}" for k in range(7, -1, -1)], sample, vdd)
    track = _bus_at(waves, [f"track{k}" for k in range(3, -1, -1)], sample, vdd)
    band = _bus_at(waves, [f"band{k}" for k in range(4, -1, -1)], sample, vdd)
    return dict(ref_edges=ref_edges, error=errors, late=late, lock=lock, fine=fine, track=track, band=band)


# ==============================================================================
# Runs
# ==============================================================================

def _writes(band, fine, settled=False, track=TRACK_MID, gains=GEAR_TRK_GAINS):
    """PRESET, then GEAR_TRK with the tracking code that the idle logic loads with the fine code, then start."""
    if not 0 <= track <= 15:
        raise LockRunError(f"tracking code {track} out of range")
    return {PRESET_CYCLE: (ADDRESS_PRESET, preset_word(band, fine, settled)),
            PRESET_CYCLE + 1: (ADDRESS_GEAR_TRK, gains | (track << 12)),
            START_CYCLE: (ADDRESS_CTRL, 0x1)}


def probe(corner, cosim_lib, band, fine, folder, ic, reset_period, preset_period, modulus=26,
          delay_guess=0.15e-9, minutes=30, settled=False):
    """Probe run with the reference unshifted, up to the second feedback edge after the divider release.

    Returns the waveforms and the DCO's frequency in the deck at the reset
    codes and at (band, fine). The release is placed from guesses of the DCO
    period at both, so that the first feedback edge comes just before the
    start edge. The divider and retimer delay is guessed too, and the main
    run's release and shift take out whatever the guesses missed. The
    tracking gear starts with no gains, so the codes hold, and the
    frequency over the whole feedback period between the two edges is the
    deck's at (band, fine) with every block running as in lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(cosim_lib).is_file():
        raise LockRunError(f"no logic library at {cosim_lib}")
    vdd = corner["vdd"]
    start_edge = edge_time(START_CYCLE)
    change = edge_time(CODES_CYCLE) + LOGIC_DELAY + EDGE
    release = start_edge - delay_guess - (modulus + 0.5) * preset_period
    if release < change:
        release = change - (modulus + 0.5 - (start_edge - delay_guess - change) / preset_period) * reset_period
    if release < REF_FIRST + 0.5e-9:
        raise LockRunError(f"DCO periods of {reset_period * 1e12:.1f} and {preset_period * 1e12:.1f} ps need "
                           f"a release before the reset codes")
    # Two more reference cycles give two whole feedback periods after the
    # start. The first fits the divider's delay and duty. The DCO's frequency
    # is taken over the second, because in the first it still rose by about
    # 100 ppm at tt after the preset codes and the output gate came on.
    stop = start_edge + 2 * REF_PERIOD + 4 * preset_period + 0.3e-9
    (folder / "lock_probe.txt").write_text(stimulus(REF_FIRST, _writes(band, fine, settled, gains=0), release))
    # The monitor is never armed in the probe, so its TDC is left out.
    text = deck(corner, spice.netlist(), cosim_lib, stop, reference_edges(0.0, 64), ic, SAVED,
                "lock_probe.txt", "lock_probe.raw", tdc=False)
    result = spice.run(text, folder, "lock_probe", tstop=stop, minutes=minutes)
    waves = read_raw_binary(folder / "lock_probe.raw")
    phase = start_phase(waves, vdd, release, modulus, 0.0)
    ticks = _rises(waves, "v(xtop.ck_div)", vdd)
    feedback = _rises(waves, "v(div_clk)", vdd)
    feedback = feedback[feedback > release]
    falls = crossings(_vector(waves, "time"), _vector(waves, "v(div_clk)"), vdd / 2, "fall")
    try:
        divider = behaviour.fit_restarted_divider(ticks, release + RESTART_LAG, feedback, falls, modulus)
    except behaviour.FitError as error:
        raise LockRunError(f"divider fit from the probe run: {error}") from None
    return dict(waves=waves, release=release, band=band, fine=fine, modulus=modulus, vdd=vdd, settled=settled,
                frequency=phase["frequency"], preset_frequency=phase["f_main"], divider=divider,
                cycle_frequency=cycle_frequency(waves, vdd, feedback, modulus, band, fine),
                cpu_s=result["cpu_s"], sim_ns=stop * 1e9, deck=text)


def cycle_frequency(waves, vdd, feedback, modulus, band, fine, track=TRACK_MID, period=1):
    """DCO frequency over whole feedback period `period` (0 the first) after the release, at held codes."""
    if feedback.size < period + 2:
        raise LockRunError(f"the probe run holds {feedback.size} feedback edges, {period + 2} needed")
    feedback = feedback[period:]
    instants = [feedback[0] - 0.1e-9, 0.5 * (feedback[0] + feedback[1]), feedback[1] - 0.05e-9]
    codes = zip(_bus_at(waves, [f"band{k}" for k in range(4, -1, -1)], instants, vdd),
                _bus_at(waves, [f"fine{k}" for k in range(7, -1, -1)], instants, vdd),
                _bus_at(waves, [f"track{k}" for k in range(3, -1, -1)], instants, vdd))
    if any(tuple(code) != (band, fine, track) for code in codes):
        raise LockRunError(f"the codes left {band}, {fine}, {track} between the probe's two feedback edges")
    return float(modulus / (feedback[1] - feedback[0]))


def main(corner, cosim_lib, probed, band, fine, folder, ic, window, target_ps=0.0, cycles_in_lock=20, step_ps=30.0,
         ratio=1.0, trim=(35, 32), dead_zone_ps=2.0, minutes=40, tdc=True, track=TRACK_MID, arm=None,
         name="lock_main"):
    """Transistor run started in lock at (band, fine, track), a quiet window, then a reference phase step.

    The first cycle in lock starts target_ps from its reference edge. The
    first window cycles in lock carry no step, and every reference edge from
    then on is moved late by step_ps; a window as long as the run has no
    step. MON_CTRL is written in lock cycle arm (None for no conversion), and
    mon_arm rises two cycles later, so lock cycles 1 to arm hold the monitor
    idle. The gear is the probe's (the fine tracking gear when it was
    settled). ratio is the DCO frequency at (band, fine) over that at the
    probe's codes. Without the TDC (tdc False) no conversion ends and no
    power is taken.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, modulus = probed["vdd"], probed["modulus"]
    if not 1 <= window <= cycles_in_lock:
        raise LockRunError(f"a quiet window of {window} cycles in a run of {cycles_in_lock}")
    if arm is not None and not 0 <= arm < cycles_in_lock:
        raise LockRunError(f"MON_CTRL in lock cycle {arm} of a run of {cycles_in_lock}")
    phase = start_phase(probed["waves"], vdd, probed["release"], modulus, target_ps * 1e-12, ratio)
    ref_main = REF_FIRST + phase["shift"]
    release = phase["release"]
    writes = _writes(band, fine, probed.get("settled", False), track)
    arm_cycle = None if arm is None else START_CYCLE + arm
    if arm_cycle is not None:
        writes[arm_cycle] = (ADDRESS_MON_CTRL, monitor_run_word(*trim))
    (folder / f"{name}.txt").write_text(stimulus(ref_main, writes, release))
    # The run ends just after the last cycle's codes are read, 0.25 ns before its next edge.
    tstop = edge_time(START_CYCLE + cycles_in_lock, ref_main) - 0.15e-9 + max(step_ps, 0.0) * 1e-12
    edges = reference_edges(phase["shift"], 64, step_ps * 1e-12, START_CYCLE + window)
    text = deck(corner, spice.netlist(), cosim_lib, tstop, edges, ic, SAVED, f"{name}.txt", f"{name}.raw",
                tdc=tdc)
    result = spice.run(text, folder, name, tstop=tstop, minutes=minutes)
    waves = read_raw_binary(folder / f"{name}.raw")
    first_edge = edge_time(START_CYCLE, ref_main)
    record = cycles(waves, vdd, first_edge)
    if record["error"].size < cycles_in_lock:
        raise LockRunError(f"{record['error'].size} cycles in lock recorded, {cycles_in_lock} run")
    record = {key: value[:cycles_in_lock] for key, value in record.items()}
    if record["fine"][0] != fine or record["band"][0] != band or record["track"][0] != track:
        raise LockRunError(f"the DCO runs at band {record['band'][0]}, fine {record['fine'][0]}, track "
                           f"{record['track'][0]} in the first cycle in lock, not at the preset {band}, {fine}, {track}")
    return dict(record=record, waves=waves, phase=phase, first_edge=first_edge, window=window, track=track,
                arm_edge=None if arm_cycle is None else edge_time(arm_cycle, ref_main), deck=text, modulus=modulus,
                dead_zone_ps=dead_zone_ps, balance_ps=target_ps, vdd=vdd, step_ps=step_ps, step_cycle=window, preset=(band, fine), tdc=tdc,
                cpu_s=result["cpu_s"], sim_ns=tstop * 1e9)


# ==============================================================================
# Figures
# ==============================================================================

def figures(result):
    """Count, sign, lock rule, static error, power and the monitor's one conversion."""
    waves, record, vdd = result["waves"], result["record"], result["vdd"]
    time = _vector(waves, "time")
    feedback = _rises(waves, "v(div_clk)", vdd)
    feedback = feedback[feedback > result["first_edge"] - REF_PERIOD / 2]
    ticks = _rises(waves, "v(xtop.ck_div)", vdd)
    counts_wrong, counts = count_errors(feedback, ticks, result["modulus"])
    errors_ps = record["error"] * 1e12
    if np.any(np.isnan(errors_ps)):
        raise LockRunError("a reference cycle of the transistor run has no feedback edge near it")
    word = code_word(record["fine"], record["track"])
    # The detector decides against its balance point, which lies up to 1.7 ps
    # from zero at ss_hot, so the sign is judged from there.
    sign = sign_check(errors_ps - result.get("balance_ps", 0.0), record["late"], word, result["dead_zone_ps"])
    signs = len(sign["wrong"])
    falls = crossings(time, _vector(waves, "v(div_clk)"), vdd / 2, "fall")
    try:
        divider = behaviour.fit_divider(ticks[ticks > result["first_edge"] - REF_PERIOD / 2], feedback,
                                        falls[falls > feedback[0]])
    except behaviour.FitError as error:
        raise LockRunError(f"divider fit from the transistor run: {error}") from None
    periods = feedback_periods(record["ref_edges"], record["error"])
    rule = lock_rule(errors_ps, word, periods, record["band"])

    # Static error over whole limit-cycle periods of the quiet window; a
    # window without one leaves it unknown, and the bench then fails
    static, span, periods_held, static_note = float("nan"), None, 0, ""
    try:
        static, span, periods_held = static_error(errors_ps, record["late"], 0, result["window"])
    except WaveformError as error:
        static_note = str(error)

    # Power over whole cycles with the output running and the monitor idle,
    # from the second cycle in lock to the last edge before mon_arm rises
    power, power_cycles = float("nan"), 0
    converts = result.get("tdc", True) and result.get("arm_edge") is not None
    if converts:
        armed = _rises(waves, "v(mon_arm)", vdd)
        armed = armed[armed > result["first_edge"]]
        if armed.size == 0:
            raise LockRunError("mon_arm never rose in the transistor run")
        ref_edges = record["ref_edges"]
        last = int(np.searchsorted(ref_edges, armed[0])) - 1
        power_cycles = last - 1
        if power_cycles < POWER_CYCLES:
            raise LockRunError(f"{power_cycles} whole cycles with the monitor idle, {POWER_CYCLES} needed for power")
        power = average_power(time, _vector(waves, "i(vdda)"), vdd, ref_edges[1], ref_edges[last])

    monitor = dict(code=float("nan"), error_ps=float("nan"), done=False)
    done = starts = np.array([])
    if converts:
        done = _rises(waves, "v(mon_done)", vdd)
        done = done[done > result["arm_edge"]]
        starts = _rises(waves, "v(xtop.xmonitor.start)", vdd)
        starts = starts[starts > result["arm_edge"]]
    if done.size and starts.size:
        code = int(_bus_at(waves, MON_CODE, [min(done[0] + 0.3e-9, time[-1])], vdd)[0])
        ref_edges = record["ref_edges"]
        measured = int(np.argmin(np.abs(ref_edges - starts[0])))
        monitor = dict(code=code, error_ps=float(errors_ps[measured]), done=True,
                       edge_ns=float(ref_edges[measured] * 1e9))
    return dict(count_errors=counts_wrong, counts=counts, sign_errors=signs, sign=sign, rule=rule, divider=divider,
                static_error_ps=static, static_span=span, static_periods=periods_held, static_note=static_note,
                error_ps=errors_ps,
                periods=periods, power_mw=power * 1e3, power_cycles=power_cycles, monitor=monitor, fine=record["fine"], track=record["track"], late=record["late"],
                band=record["band"], lock=record["lock"])
