# ------------------------------------------------------------------------------
# bbpll/model.py    loop model: fits, starts and results
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

from . import dco, lockrun, model_figures, model_fits, spice
from .model_deck import (ADDRESS, COSIM as COSIM_LIBRARY, EDGE, REF_FIRST, REF_PERIOD, RESET_CYCLES,  # noqa: F401
                         START_CYCLE, TRACK_MID, ModelError, cold_writes, gear_word, preset_word, preset_writes, reference_edges, table_frequency)
from .model_run import cycles, max_step_for, simulate, start_timing  # noqa: F401

LOCK_WINDOW_CYCLES = 70


# ==============================================================================
# Fits
# ==============================================================================

LOOP_MODULUS = 26
HELD_TRACKS  = tuple(range(4, 13))
HELD_FINES   = (-1, 1)
# Point runs at the held codes average over as many DCO periods as the
# probe's feedback period. Over five periods at the deck's time step they
# scattered by about 30 ppm at tt, a tenth of a ps a reference cycle.
HELD_PERIODS = 26


def make_fits(corner, folder, moduli=(13, 26), netlist=None, cosim=None, log=print):
    """The loop model's one fit at this corner, from transistor runs.

    The band table comes from DCO point runs over every band, and its level
    from a probe of the whole transistor deck at the loop's 6.5 GHz codes
    over a DCO point run at the same codes and the deck's time step, because
    the deck loads the ring differently and the time step moves the period
    by a few hundred ppm. At each N the fine and tracking bits are weighted
    to DCO points at the codes that runs at that N hold, at the deck's time
    step and scaled alike. The detector's balance points come from a
    bisection with the deck's drivers and loads, the divider at N = 26 from
    the probe and at N = 13 from its own run. Returns the fits; fits["probe"]
    keeps the probe run for the transistor runs that start from it.
    """
    netlist = netlist or spice.netlist()
    cosim = cosim or COSIM_LIBRARY
    folder = Path(folder)
    if LOOP_MODULUS not in moduli:
        raise ModelError(f"the fit needs N = {LOOP_MODULUS}, at which the probe runs")
    parts = []

    # band table
    measured = model_fits.measure_dco(corner, folder / "fit_dco", netlist, log)
    parts.append(measured)
    table = model_fits.fit_dco_table(measured["points"])
    log(f"# dco table: {table['f_lo'][0] / 1e9:.4f} to {table['f_hi'][-1] / 1e9:.4f} GHz, fine shape error "
        f"{table['fine_max_error'] * 100:.4f}% max over {len(model_fits.FINE_BANDS) * len(model_fits.FINE_CODES)} "
        f"points")

    # detector with the deck's drivers and loads
    detector = model_fits.fit_detector(corner, folder / "fit_detector", netlist)
    parts.append(detector)
    log(f"# detector: balance {detector['balance_early'] * 1e12:.2f} ps after an early decision, "
        f"{detector['balance_late'] * 1e12:.2f} ps after a late one, late {detector['resolve'] * 1e12:.1f} ps "
        f"after the reference, {detector['runs']} runs, cpu {detector['cpu_s']:.1f} s")

    # probe of the deck and the point run beside it
    target = LOOP_MODULUS / REF_PERIOD
    band, fine = model_fits.table_preset(table, target)
    reset_hz = float(table_frequency(table, lockrun.RESET_BAND, lockrun.RESET_FINE))
    probed = lockrun.probe(corner, cosim, band, fine, folder / "probe", lockrun.IC, 1.0 / reset_hz,
                           1.0 / float(table_frequency(table, band, fine)), LOOP_MODULUS, settled=True)
    parts.append(dict(cpu_s=probed["cpu_s"], sim_ns=probed["sim_ns"], devices=spice.device_count(probed["deck"])))
    beside = dco.point(corner, band, fine, folder / "held_points", guess=probed["cycle_frequency"],
                       netlist=netlist, step=lockrun.MAX_STEP, periods=HELD_PERIODS, early=True)
    parts.append(dict(cpu_s=beside["cpu_s"], sim_ns=beside["sim_s"] * 1e9, devices=0))
    # The point runs at the deck's step take the deck's level from the
    # probe. So does the table, whose own runs at a coarser step sat about
    # a fine code apart from them at tt.
    scale = probed["cycle_frequency"] / beside["frequency"]
    table_scale = probed["cycle_frequency"] / float(table_frequency(table, band, fine))
    table = model_fits.scaled_table(table, table_scale)
    log(f"# probe at band {band}, fine {fine}: {probed['cycle_frequency'] / 1e9:.6f} GHz over a whole feedback "
        f"period, deck over point run {scale:.6f}, over the table {table_scale:.6f}, cpu {probed['cpu_s']:.1f} s")

    # weights at the codes held at each N, centred on the target by a point run
    codes, weights, held = {}, {}, {}
    for modulus in sorted(moduli, reverse=True):
        goal = modulus / REF_PERIOD
        if modulus == LOOP_MODULUS:
            near, first = (band, fine), probed["cycle_frequency"]
        else:
            near = model_fits.table_preset(table, goal)
            point = dco.point(corner, near[0], near[1], folder / "held_points",
                              guess=float(table_frequency(table, *near)), netlist=netlist, step=lockrun.MAX_STEP,
                              periods=HELD_PERIODS, early=True)
            parts.append(dict(cpu_s=point["cpu_s"], sim_ns=point["sim_s"] * 1e9, devices=0))
            first = point["frequency"] * scale
        near = model_fits.centred_fine(table, near[0], near[1], first, goal)
        points = model_fits.held_points(corner, near[0], near[1], scale, folder / "held_points", netlist,
                                        HELD_TRACKS, HELD_FINES, step=lockrun.MAX_STEP, periods=HELD_PERIODS,
                                        guess=float(table_frequency(table, near[0], near[1])))
        parts.append(points)
        fit = model_fits.code_weights(points["held"], table, near[0])
        track = min(HELD_TRACKS, key=lambda code: abs(points["held"][(near[1], code)][0] - goal))
        codes[modulus] = (near[0], near[1], track)
        weights[modulus] = fit
        held[modulus] = points["held"]
        log(f"# N = {modulus}: band {near[0]}, fine {near[1]}, track {track}; fine bit weights "
            + " ".join(f"{weight:.3f}" for weight in fit["weights"]) + f" (bit 0 first), tracking weight "
            f"{fit['track_weight']:.4f} with bit weights "
            + " ".join(f"{weight:.3f}" for weight in fit.get("track_bits", [1.0] * 4))
            + f", offset {fit['fine_offset']:.3f}, largest miss {fit['miss']:.3f} codes over "
            f"{len(points['held'])} points")

    # divider from the launching DCO edge
    divider = {LOOP_MODULUS: probed["divider"]}
    for modulus in moduli:
        if modulus == LOOP_MODULUS:
            continue
        fit = model_fits.fit_divider(corner, codes[modulus][0], codes[modulus][1], modulus,
                                     folder / "fit_divider", netlist)
        parts.append(fit)
        divider[modulus] = fit
    for modulus, fit in sorted(divider.items()):
        log(f"# divider N = {modulus}: delay {fit['delay'] * 1e12:.1f} ps from the (N+1)th DCO edge after the "
            f"restart, high {fit['high_first']:.2f} then {fit['high_second']:.2f} DCO periods")

    fits = dict(dco=table, weights=weights, codes=codes, held=held, divider=divider, detector=detector, scale=scale, corner=corner["name"],
                probe=dict(band=band, fine=fine, cycle_frequency=probed["cycle_frequency"]))
    fits["deck_error_ppm"] = deck_error_ppm(fits, probed["cycle_frequency"], band, fine)
    fits["cost"] = dict(cpu_s=sum(part["cpu_s"] for part in parts), sim_ns=sum(part["sim_ns"] for part in parts),
                        devices=max(part["devices"] for part in parts))
    fits["probe_run"] = probed
    return fits


def deck_error_ppm(fits, deck_hz, band, fine, track=TRACK_MID):
    """The model DCO at the probe's codes against the deck's own frequency there (ppm)."""
    model_hz = float(table_frequency(at_modulus(fits, LOOP_MODULUS)["dco"], band, fine, track))
    return (model_hz / deck_hz - 1.0) * 1e6


def at_modulus(fits, modulus):
    """The fits with the DCO weighted as at the codes that runs at this N hold.

    N = 13 to 15 take the weights fitted at N = 13 and the rest those at
    N = 26, as the divider fits are shared.
    """
    if "weights" not in fits:
        return fits
    key = 13 if modulus < 16 else LOOP_MODULUS
    if key not in fits["weights"]:
        key = min(fits["weights"], key=lambda n: abs(n - modulus))
    dco = {name: value for name, value in fits["dco"].items()
           if name not in ("weights", "fine_offset", "track_weight", "track_bits")}
    dco.update({name: value for name, value in fits["weights"][key].items() if name != "miss"})
    return dict(fits, dco=dco)


def save_fits(fits, path):
    kept = {key: value for key, value in fits.items() if key != "probe_run"}
    if "held" in kept:
        kept["held"] = {modulus: {f"{code}": value for code, value in held.items()}
                        for modulus, held in kept["held"].items()}
    Path(path).write_text(json.dumps(kept, indent=1, default=float))


def load_fits(path):
    fits = json.loads(Path(path).read_text())
    fits["divider"] = {int(modulus): fit for modulus, fit in fits["divider"].items()}
    for key in ("weights", "codes", "held"):
        if key in fits:
            fits[key] = {int(modulus): value for modulus, value in fits[key].items()}
    return fits


# ==============================================================================
# Starts
# ==============================================================================

def _writes(writes):
    table = []
    for cycle, address, data in writes:
        if isinstance(address, str):
            if address not in ADDRESS:
                raise ModelError(f"unknown register {address}")
            address = ADDRESS[address]
        table.append((int(cycle), int(address), int(data)))
    return table


def cold_start(corner, fits, folder, name, modulus, start_phase=0.0, run_us=3.3, extra_writes=(),
               monitor=None, max_step=None, stop_after_lock=LOCK_WINDOW_CYCLES * REF_PERIOD):
    """Reset, DIVN and CTRL.start with the reference moved by start_phase
    periods against the DCO, which runs from time zero at the reset codes."""
    fits = at_modulus(fits, modulus)
    count = int(run_us * 1e-6 / REF_PERIOD) + RESET_CYCLES + 2
    edges = reference_edges(count, start_phase)
    writes = _writes(list(cold_writes(modulus)) + list(extra_writes))
    tstop = edges[RESET_CYCLES] + run_us * 1e-6
    run = simulate(corner, fits, folder, name, modulus, edges, writes, tstop=tstop, monitor=monitor,
                   max_step=max_step, stop_after_lock=stop_after_lock)
    return summarise(run)


def preset_start(corner, fits, folder, name, modulus, gear, start_error, cycles=200, band=None, fine=None,
                 edges=None, extra_writes=(), monitor=None, max_step=None, ctrl=0x1, settled=False):
    """Start from PRESET codes in the tracking or acquisition gear, with the
    feedback start_error seconds late at the detector in START_CYCLE. The
    codes default to the table's nearest to N times the reference. edges may
    carry phase modulation or a phase step after START_CYCLE. ctrl is the
    CTRL word written at the start (bit 0 start). settled starts a tracking
    run in the fine tracking gear at once."""
    fits = at_modulus(fits, modulus)
    if band is None or fine is None:
        band, fine = model_fits.table_preset(fits["dco"], modulus / REF_PERIOD)
    if edges is None:
        edges = reference_edges(START_CYCLE + cycles + 1)
    edges = np.asarray(edges, dtype=float)
    start = start_timing(corner, fits, modulus, edges, band, fine, start_error)
    writes = _writes(list(preset_writes(modulus, band, fine, gear, ctrl, settled)) + list(extra_writes))
    run = simulate(corner, fits, folder, name, modulus, edges, writes, start=start, monitor=monitor,
                   max_step=max_step)
    result = summarise(run)
    result["preset"] = (band, fine)
    return result


# ==============================================================================
# Results
# ==============================================================================

def output_edges(run):
    """clk_out crossings: the gate's events plus half the output edge."""
    signal = run["signals"]["clk_d"]
    return signal.edges("rise") + EDGE / 2, signal.edges("fall") + EDGE / 2


def summarise(run):
    """Per-cycle record, output edges, lock time and the checks on them."""
    record = cycles(run)
    signals = run["signals"]
    lock = signals["lock_d"]
    elapsed, locked = model_figures.lock_time(lock.times, lock.states, run["reset_release"], run["tstop"])
    rises, falls = output_edges(run)
    lock_instant = run["reset_release"] + elapsed if locked else run["tstop"]
    feedback = signals["div_d"].edges("rise")
    edges = run["edges"][run["edges"] < run["tstop"] - REF_PERIOD]
    first = int(np.searchsorted(edges, lock_instant)) + 1 if locked else edges.size - model_figures.RATE_WINDOW - 1
    try:
        rate_error = model_figures.feedback_rate_error(feedback, edges, first)
    except model_figures.FigureError:
        rate_error = None
    period = REF_PERIOD / run["modulus"]
    glitches = model_figures.glitches(rises, falls, period) if rises.size and falls.size else \
        dict(narrow=0, short=0, total=0)
    path = _state_path(record["seq_state"])
    return dict(run=run, cycles=record, lock_time=elapsed, locked=locked, lock_instant=lock_instant,
                clk_out_rises=rises, clk_out_falls=falls, edges_before_lock=model_figures.edges_before(
                    rises, lock_instant), glitches=glitches, feedback_rate_error=rate_error,
                band_fail=int(np.max(record["band_fail"])) if record["band_fail"].size else 0,
                band=int(record["band"][-1]), fine=int(record["fine"][-1]), state_path=path,
                cpu_s=run["cpu_s"], sim_ns=run["sim_ns"])


def _state_path(states):
    """Sequencer states in the order visited, repeats merged (for reports)."""
    path = []
    for state in states:
        if not path or path[-1] != int(state):
            path.append(int(state))
    return path
