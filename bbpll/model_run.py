# ------------------------------------------------------------------------------
# bbpll/model_run.py    loop model starts, runs and per-cycle records
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import spice, vcd
from .loop import cycle_offsets
from .model_deck import (BAND, CLOCK_LAG, COSIM, DIVIDER_LAG, EDGE, FINE, TRACK, OSDI, PRESET_DCO_EDGE, REF_PERIOD,
                         START_CYCLE, STATE, STEPS_PER_CYCLE, ModelError, check_edges, deck, divider_delays,
                         reference_lag, register_table, reset_release, restart_sync, sample_table, sampling_offsets,
                         table_frequency)


# ==============================================================================
# Start timing
# ==============================================================================

def start_timing(corner, fits, modulus, edges, band, fine, error):
    """DCO phase0 and t_start and the divider release that put the first
    feedback crossing `error` seconds after the reference crossing of
    START_CYCLE, with the codes held at (band, fine).

    The DCO is held at phase0 = 1/4 until t_start, a quarter period after
    the reference edge PRESET_DCO_EDGE plus less than a DCO period, so its
    rising crossings are then t_start + (j - phase0) / f. There the phase
    ramp lies clear of every breakpoint and output crossing. The divider's
    first rising output is launched by the (N+1)th DCO edge after the
    release, which is placed midway between two DCO edges.
    """
    frequency = float(table_frequency(fits["dco"], band, fine))
    period = 1.0 / frequency
    divider = divider_delays(fits, modulus, period)
    total = CLOCK_LAG + DIVIDER_LAG + divider["rise_delay"] + EDGE / 2
    earliest = float(edges[PRESET_DCO_EDGE]) + REF_PERIOD / 4
    target = float(edges[START_CYCLE]) + reference_lag(corner) + error - total
    phase0 = 0.25
    last = math.floor((target - earliest) * frequency + phase0)
    t_start = target - (last - phase0) * period
    first = last - (modulus - 1) - restart_sync(fits)
    if first < 2:
        raise ModelError(f"start error {error * 1e12:.1f} ps needs a release before the DCO starts")
    release = t_start + (first - 0.5 - phase0) * period
    return dict(phase0=phase0, t_start=t_start, release=release, frequency=frequency)


# ==============================================================================
# Run and records
# ==============================================================================

def max_step_for(modulus, steps_per_cycle=STEPS_PER_CYCLE):
    return REF_PERIOD / modulus / steps_per_cycle


def simulate(corner, fits, folder, name, modulus, edges, writes, tstop=None, start=None,
             monitor=None, max_step=None, minutes=30, keep=False, extra_recorded=(), stop_after_lock=None):
    """One model run. start is None for a free-running divider from time zero,
    or a start_timing() result. With stop_after_lock (s) the run ends that long
    after the lock flag rises, or at tstop. Returns the digital events and the
    run's cost.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((OSDI, "DCO model"), (Path(fits.get("cosim", COSIM)), "logic library")):
        if not Path(path).is_file():
            raise ModelError(f"no {what} at {path}; run make model logic")
    edges = check_edges(edges)
    tstop = float(tstop if tstop is not None else edges[-1] + 0.9 * REF_PERIOD)
    max_step = max_step or max_step_for(modulus)
    start = start or dict(phase0=0.0, t_start=0.0, release=0.0)

    (folder / f"{name}_registers.txt").write_text(register_table(edges, writes, start["release"]))
    for which, offset in sampling_offsets(corner, fits["detector"]).items():
        (folder / f"{name}_sample_{which}.txt").write_text(sample_table(edges, offset))
    text = deck(corner, fits, modulus, edges, tstop, max_step, start["phase0"], start["t_start"], monitor,
                f"{name}_registers.txt", f"{name}_sample", f"{name}.vcd", extra_recorded, stop_after_lock)
    result = spice.run(text, folder, name, minutes=minutes, extra_osdi=[OSDI])
    values = result["values"]
    end = values.get("run_end", 0.0)
    expected = tstop if "lock_seen" not in values else min(tstop, values["lock_seen"] + stop_after_lock)
    # ngspice echoes times to six digits, about 10 ps here
    if end < expected - 2 * max_step - 1e-5 * expected:
        raise ModelError(f"{name}: run ended at {end * 1e9:.3f} ns, short of {expected * 1e9:.3f} ns "
                         f"(log {result['deck'].with_suffix('.log')})")
    signals = vcd.read(folder / f"{name}.vcd")
    if not keep:
        (folder / f"{name}.vcd").unlink()
    return dict(signals=signals, edges=edges, tstop=end, cpu_s=result["cpu_s"], sim_ns=end * 1e9,
                modulus=modulus, max_step=max_step, start=start, deck=result["deck"],
                reset_release=reset_release(edges),
                reference_lag=reference_lag(corner))


def cycles(run):
    """Per reference cycle: phase error at the detector inputs (s, positive
    when the feedback is late), and late, codes, flags and sequencer state,
    read 0.25 ns before the next reference edge."""
    signals, edges = run["signals"], run["edges"]
    crossings = edges + run["reference_lag"]
    feedback = signals["div_d"].edges("rise") + EDGE / 2
    following = np.append(edges[1:], edges[-1] + REF_PERIOD)
    sample = following - 0.25e-9
    keep = sample < run["tstop"]
    sample, crossings = sample[keep], crossings[keep]
    record = dict(ref_edges=edges[keep], error=cycle_offsets(crossings, feedback, REF_PERIOD),
                  band=vcd.bus(signals, BAND, sample), fine=vcd.bus(signals, FINE, sample),
                  track=vcd.bus(signals, TRACK, sample),
                  seq_state=vcd.bus(signals, STATE, sample))
    for name in ("late", "lock", "loss_of_lock", "out_en", "band_fail", "cal_fail", "err"):
        record[name] = signals[f"{name}_d"].at(sample)
    return record
