# ------------------------------------------------------------------------------
# bbpll/settle.py    settling run with behavioural DCO and divider
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from . import behaviour, spice
from .loop import LOCK_SPREAD_PS, cycle_offsets, decode
from .model_deck import CLOCK_LAG, DIVIDER_LAG, EDGE_STEP, TRACK_MID, dco_parameters, table_frequency
from .waveform import crossings

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 4e-9
REF_FIRST = 1e-9
EDGE = 20e-12
LOGIC_DELAY = 50e-12

# The max step is kept off every round delay of the bridges and the logic.
# With a step of exactly 1 ps, a time point built from 50 steps after an
# adc_bridge event landed 1e-21 s short of the logic's output breakpoint, and
# the transient stopped with "timestep too small".
MAX_STEP = 0.987e-12

# Reset and register timeline, in reference cycles. rst_n rises before the
# first reference edge, and the logic's reset synchroniser holds it in reset
# through edges 0 and 1.
RESET_RELEASE = REF_FIRST / 2
RESET_CYCLES  = 2
START_CYCLE   = 6

# Flags and sequencer state that the logic reports; the settling run leaves them digital
STATUS_OUTPUTS = ["band_fail_d", "cal_fail_d", "err_d"] + [f"state{k}_d" for k in range(3, -1, -1)]
INPUTS = (["rst_n", "ref_d", "late_d", "div_clk_d"] + ["low_d"] * 8
          + ["reg_we"] + [f"reg_addr{k}" for k in range(3, -1, -1)]
          + [f"reg_wdata{k}" for k in range(15, -1, -1)])
OUTPUTS = ([f"band{k}_d" for k in range(4, -1, -1)] + [f"fine{k}_d" for k in range(7, -1, -1)]
           + [f"track{k}_d" for k in range(3, -1, -1)] + [f"div_p{k}_d" for k in range(3, -1, -1)]
           + ["div_ext_d", "div_restart_d", "out_en_d", "mon_arm_d", "mon_cal_d"]
           + [f"mon_trim_a{k}_d" for k in range(5, -1, -1)] + [f"mon_trim_b{k}_d" for k in range(5, -1, -1)]
           + ["lock_d", "loss_of_lock_d"] + STATUS_OUTPUTS)
ANALOG_OUTPUTS = ([f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]
                  + [f"track{k}" for k in range(3, -1, -1)] + [f"div_p{k}" for k in range(3, -1, -1)]
                  + ["div_ext", "div_restart", "lock", "loss_of_lock"])
DRIVEN = [name + "_d" if name != "div_restart" else "div_restart_any_d" for name in ANALOG_OUTPUTS]
SAVED = ["ref", "div", "late", "lock", "loss_of_lock"] + [f"fine{k}" for k in range(7, -1, -1)] \
    + [f"track{k}" for k in range(3, -1, -1)] + [f"band{k}" for k in range(4, -1, -1)]


class SettleError(RuntimeError):
    pass


# ==============================================================================
# Register writes
# ==============================================================================

def default_writes(modulus, band, fine):
    """Register writes (address, data) that start the loop in the tracking gear.

    PRESET holds the band in bits 4:0, the fine code in bits 12:5, start in the
    tracking gear in bit 13 and divider alignment in bit 14. Alignment is left
    off because its divider restart would remove the start phase error.
    CTRL.start is bit 0.
    """
    return [(0x1, modulus & 0x1F),
            (0x4, (band & 0x1F) | ((fine & 0xFF) << 5) | (1 << 13)),
            (0x0, 0x1)]


def source_table(writes, release):
    """d_source lines: reset for RESET_CYCLES, one write a cycle, divider hold.

    rst_n rises at RESET_RELEASE. Register changes are placed on falling
    reference edges, half a cycle away from the edge that the logic samples.
    The bench holds the divider in restart from time zero until release, which
    sets the start phase error.
    """
    if RESET_CYCLES + len(writes) > START_CYCLE:
        raise SettleError(f"{len(writes)} writes do not fit before cycle {START_CYCLE}")
    events = [(0.0, dict(reset_n=0, we=0, address=0, data=0)),
              (RESET_RELEASE, dict(reset_n=1, we=0, address=0, data=0))]
    for index, (address, data) in enumerate(writes):
        if not (0 <= address <= 15 and 0 <= data <= 0xFFFF):
            raise SettleError(f"register write ({address}, {data}) out of range")
        time = REF_FIRST + (RESET_CYCLES + index - 0.5) * REF_PERIOD
        events.append((time, dict(reset_n=1, we=1, address=address, data=data)))
    events.append((REF_FIRST + (RESET_CYCLES + len(writes) - 0.5) * REF_PERIOD,
                   dict(reset_n=1, we=0, address=0, data=0)))

    lines, state, hold = [], dict(events[0][1]), 1
    times = sorted({time for time, _ in events} | {release})
    for time in times:
        for when, change in events:
            if when == time:
                state = dict(change)
        if time >= release:
            hold = 0
        bits = [state["reset_n"], state["we"]] + [(state["address"] >> k) & 1 for k in range(3, -1, -1)] \
            + [(state["data"] >> k) & 1 for k in range(15, -1, -1)] + [hold]
        lines.append(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


# ==============================================================================
# Deck
# ==============================================================================

def bus(names):
    return "[" + " ".join(names) + "]"


def dco_model(dco, phase0, edge_step):
    """.model parameters of the behavioural DCO: the loop model's table, or a fitted law."""
    if "f_lo" in dco:
        return dco_parameters(dco, phase0, 0.0, edge_step)
    return (f"+ f_band={dco['f_band']:.9e} k_fine={dco['k_fine']:.9e} band_ratio={dco['band_ratio']:.9e} "
            f"band_ref={dco['band_ref']}\n+ phase0={phase0:.9f} edge_step={edge_step:.3e}")


def start_frequency(dco, band, fine, track=TRACK_MID):
    """Frequency of the behavioural DCO at the start codes."""
    if "f_lo" in dco:
        return float(table_frequency(dco, band, fine, track))
    return float(behaviour.dco_frequency(band, fine, dco["f_band"], dco["k_fine"], dco["band_ratio"],
                                         dco["band_ref"]))


def deck(corner, fits, cosim_lib, bbpd_netlist, tstop, phase0, modulus=26, max_step=MAX_STEP,
         stimulus="writes.txt", raw="settle.raw", extra_saved=(), edge_step=0.0):
    """Text of the settling deck.

    With edge_step set, the DCO model lands a time point that long after each
    output crossing, so the divider's lag no longer depends on max_step.
    """
    dco = fits["dco"]
    period = 1.0 / (modulus / REF_PERIOD)
    if edge_step > 0:
        divider = behaviour.divider_delays(fits["divider"]["delay"], fits["divider"]["duty"], modulus, period,
                                           EDGE, 0.0, CLOCK_LAG + DIVIDER_LAG)
    else:
        divider = behaviour.divider_delays(fits["divider"]["delay"], fits["divider"]["duty"], modulus, period,
                                           EDGE, max_step)
    high = REF_PERIOD / 2 - EDGE
    saved = " ".join(f"v({name})" for name in SAVED + list(extra_saved))
    return f"""settling run: behavioural DCO and divider, transistor bbpd, logic by d_cosim
{spice.header(corner)}.include {Path(bbpd_netlist).resolve()}
.include {ROOT / 'model/divider.sp'}

* ==============================================================================
* Supply and reference
* ==============================================================================
vdda vdda 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {REF_FIRST - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})
rref ref_source ref {{50*rscale}}
cw_ref ref 0 {{0.15f*wire*cscale}}

* ==============================================================================
* Behavioural DCO and divider
* ==============================================================================
ndco vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ track3 track2 track1 track0 ck_div ck_out dco_fit
.model dco_fit dco
{dco_model(dco, phase0, edge_step)}
* no capacitor on ck_div or ck_out, as in the loop model deck
xdivider vdda 0 ck_div div_p3 div_p2 div_p1 div_p0 div_ext div_restart div divb divider_model_pair
+ rise_delay={divider['rise_delay']:.6e} fall_delay={divider['fall_delay']:.6e} edge={EDGE:.3e}
cw_div div 0 {{0.15f*wire*cscale}}
cw_divb divb 0 {{0.15f*wire*cscale}}

* ==============================================================================
* Detector (transistors)
* ==============================================================================
xbbpd vdda 0 ref div divb late bbpd
cw_late late 0 {{0.15f*wire*cscale}}

* ==============================================================================
* Logic through d_cosim
* ==============================================================================
aref [ref late div] [ref_d late_d div_clk_d] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
* monitor idle: mon_done and mon_code low
amon low_d low
.model low d_pulldown(load=0)
aregs {bus(INPUTS[:1] + INPUTS[12:] + ['hold_d'])} writes
.model writes d_source(input_file="{stimulus}")
alogic {bus(INPUTS)}
+ {bus(OUTPUTS)} logic
.model logic d_cosim(simulation="{Path(cosim_lib).resolve()}" delay={LOGIC_DELAY:.3e})
* The bench's hold is or-ed into the logic's restart to set the start phase.
ahold [div_restart_d hold_d] div_restart_any_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
adrive {bus(DRIVEN)}
+ {bus(ANALOG_OUTPUTS)} drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
+                       input_load=0)

* ==============================================================================
* Run
* ==============================================================================
.option method=trap
.tran {max_step:.4e} {tstop:.6e} 0 {max_step:.4e}
.meas tran t_end find time at={0.9995 * tstop:.6e}
.save {saved}
.control
set filetype=binary
run
write {raw} {saved}
.endc
.end
"""


# ==============================================================================
# Results
# ==============================================================================

def read_raw_binary(path):
    """Vectors of an ngspice binary rawfile with real data, as a dict of arrays keyed in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"no waveform file {path}")
    try:
        # Every trace is read in one pass. Left to itself, RawRead reads each trace
        # on first use, about a hundred times slower on a loop run's file.
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave(0)) for name in names}
    except (SpiceReadException, ValueError, IndexError, KeyError) as error:
        raise SettleError(f"{path} is not a readable ngspice rawfile: {error}") from None
    if not names or "time" not in waves:
        raise SettleError(f"{path} holds no time vector")
    for name, values in waves.items():
        if values.dtype.kind != "f" or values.shape != waves["time"].shape:
            raise SettleError(f"{path}: vector {name} is not real or is short")
    return waves


def _vector(waves, name):
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise SettleError(f"vector {name} missing from the waveform file")


def cycles_from_waves(waves, vdd, first_cycle):
    """Per reference cycle: phase error (s), fine and tracking codes, band, late, lock, loss_of_lock."""
    time = _vector(waves, "time")
    level = vdd / 2
    ref_edges = crossings(time, _vector(waves, "ref"), level, "rise")
    div_edges = crossings(time, _vector(waves, "div"), level, "rise")
    ref_edges = ref_edges[ref_edges > REF_FIRST + (first_cycle - 0.5) * REF_PERIOD]
    if ref_edges.size < 2 or div_edges.size < 2:
        raise SettleError("too few reference or feedback edges in the run")
    errors = cycle_offsets(ref_edges, div_edges, REF_PERIOD)

    # Codes and flags are read just before the next reference edge, where the
    # detector output and the logic outputs are settled.
    sample = ref_edges + REF_PERIOD - 0.25e-9
    sample = sample[sample < time[-1]]
    ref_edges, errors = ref_edges[: sample.size], errors[: sample.size]

    def at(name):
        return np.interp(sample, time, _vector(waves, name))

    fine = decode(np.column_stack([at(f"fine{k}") for k in range(7, -1, -1)]), level)
    track = decode(np.column_stack([at(f"track{k}") for k in range(3, -1, -1)]), level)
    band = decode(np.column_stack([at(f"band{k}") for k in range(4, -1, -1)]), level)
    return dict(ref_edges=ref_edges, error=errors, fine=fine, track=track, band=band,
                late=(at("late") > level).astype(int), lock=(at("lock") > level).astype(int),
                loss_of_lock=(at("loss_of_lock") > level).astype(int))


def settled_at(errors, bound, window=32, spread=LOCK_SPREAD_PS):
    """First cycle from which every window of the given length has |mean| <= bound,
    a linear trend over the window of at most bound and a peak-to-peak spread
    of at most spread; None if there is none."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window or np.any(np.isnan(errors[-window:])):
        return None
    x = np.arange(window) - (window - 1) / 2
    good = []
    for start in range(errors.size - window + 1):
        piece = errors[start:start + window]
        if np.any(np.isnan(piece)):
            good.append(False)
            continue
        slope = float(np.dot(x, piece - piece.mean()) / np.dot(x, x))
        good.append(abs(piece.mean()) <= bound and abs(slope * window) <= bound
                    and np.ptp(piece) <= spread)
    good = np.array(good)
    if not good[-1]:
        return None
    failing = np.nonzero(~good)[0]
    return int(failing[-1] + 1) if failing.size else 0


# ==============================================================================
# Run
# ==============================================================================

def settle(corner, fits, cosim_lib, bbpd_netlist_path, folder, cycles=160, start_error_ps=250.0,
           modulus=26, writes=None, bound_ps=10.0, window=32, max_step=MAX_STEP, minutes=20,
           keep_waves=False, edge_step=0.0):
    """Settling run from preset codes with a start phase error at the detector.

    fits holds "dco" (fit_dco's result) and "divider" (fit_divider's delay and
    duty), and may hold "preset" = (band, fine); else the preset is the model's
    code nearest to modulus times the reference. A probe run releases the
    divider just after the preset and measures the phase error at START_CYCLE.
    The main run moves the release by whole DCO periods and the DCO's initial
    phase by the remaining fraction, so that the error there is start_error_ps.
    Returns the per-cycle record from START_CYCLE on. The rawfiles (about
    0.15 MB per simulated ns) are removed unless keep_waves is set.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((cosim_lib, "logic library"), (bbpd_netlist_path, "bbpd netlist")):
        if not Path(path).is_file():
            raise SettleError(f"no {what} at {path}")
    osdi = ROOT / "build/model/dco.osdi"
    if not osdi.is_file():
        raise SettleError(f"no DCO model at {osdi}; compile model/dco.va with openvaf")

    target = modulus / REF_PERIOD
    band, fine = fits.get("preset") or behaviour.preset_codes(fits["dco"], target)
    f_start = start_frequency(fits["dco"], band, fine)
    writes = writes or default_writes(modulus, band, fine)
    vdd = corner["vdd"]

    # probe: release just after the preset codes reach the DCO
    release = REF_FIRST + (RESET_CYCLES + 2) * REF_PERIOD + 0.5e-9
    (folder / "writes_probe.txt").write_text(source_table(writes, release))
    probe_stop = REF_FIRST + (START_CYCLE + 1.6) * REF_PERIOD
    text = deck(corner, fits, cosim_lib, bbpd_netlist_path, probe_stop, 0.0, modulus, max_step,
                "writes_probe.txt", "settle_probe.raw", ["ck_div"], edge_step)
    probe = spice.run(text, folder, "settle_probe", tstop=probe_stop, minutes=minutes, extra_osdi=[osdi])
    waves = read_raw_binary(folder / "settle_probe.raw")
    record = cycles_from_waves(waves, vdd, START_CYCLE)
    error0 = record["error"][0]
    if np.isnan(error0):
        raise SettleError("no feedback edge near the start cycle's reference edge in the probe run")

    # Whole DCO periods of the move go into the release, the fraction into
    # the DCO phase. The new release sits midway between two moved DCO edges.
    ticks = crossings(waves["time"], _vector(waves, "ck_div"), vdd / 2, "rise")
    move = (error0 - start_error_ps * 1e-12) * f_start
    whole = math.floor(move)
    fraction = move - whole
    first = int(np.searchsorted(ticks, release))
    index = first - whole
    if index < 2 or index >= ticks.size:
        raise SettleError(f"start error {start_error_ps} ps needs a divider release outside the probe run")
    moved = np.interp([index - 1 - fraction, index - fraction], np.arange(ticks.size), ticks)
    release_main = float(np.mean(moved))
    # DIVN, the first write, reaches the divider one edge after it is taken
    if release_main < REF_FIRST + (RESET_CYCLES + 1) * REF_PERIOD:
        raise SettleError("the divider release would come before the modulus reaches the divider")

    (folder / "writes.txt").write_text(source_table(writes, release_main))
    tstop = REF_FIRST + (START_CYCLE + cycles + 0.9) * REF_PERIOD
    text = deck(corner, fits, cosim_lib, bbpd_netlist_path, tstop, fraction, modulus, max_step,
                edge_step=edge_step)
    main = spice.run(text, folder, "settle", tstop=tstop, minutes=minutes, extra_osdi=[osdi])
    record = cycles_from_waves(read_raw_binary(folder / "settle.raw"), vdd, START_CYCLE)
    if not keep_waves:
        for name in ("settle.raw", "settle_probe.raw"):
            (folder / name).unlink()

    errors_ps = record["error"] * 1e12
    at = settled_at(errors_ps, bound_ps, window)
    tail = errors_ps[-window:]
    unlocked = np.nonzero(record["lock"] == 0)[0]
    held = int(unlocked[-1] + 1) if unlocked.size else 0

    # device_count takes the OSDI DCO's N line for a transistor
    return dict(
        error_ps=errors_ps, fine=record["fine"], track=record["track"], band=record["band"], late=record["late"],
        lock=record["lock"], loss_of_lock=record["loss_of_lock"], ref_edges=record["ref_edges"],
        start_error_ps=float(errors_ps[0]), probe_error_ps=float(error0 * 1e12),
        settled=at is not None, settled_cycle=at,
        final_mean_ps=float(np.nanmean(tail)), final_spread_ps=float(np.nanmax(tail) - np.nanmin(tail)),
        preset=(band, fine), f_start=f_start, phase0=fraction, release=release_main,
        lock_cycle=held if held < record["lock"].size else None,
        cpu_s=probe["cpu_s"] + main["cpu_s"], sim_ns=(probe_stop + tstop) * 1e9,
        devices=spice.device_count(text) - 1, deck=main["deck"])
