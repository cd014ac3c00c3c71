# ------------------------------------------------------------------------------
# bbpll/model.py    loop model: fits, starts and results
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

from . import behaviour, model_figures, model_fits, spice
from .model_deck import (ADDRESS, EDGE, REF_FIRST, REF_PERIOD, RESET_CYCLES, START_CYCLE, ModelError,  # noqa: F401
                         cold_writes, gear_word, preset_word, preset_writes, reference_edges, table_frequency)
from .model_run import cycles, max_step_for, simulate, start_timing  # noqa: F401

LOCK_WINDOW_CYCLES = 70


# ==============================================================================
# Fits
# ==============================================================================

def make_fits(corner, folder, netlist=None, log=print):
    """Every fit of the model from transistor runs at this corner.

    Returns dict(dco=table, divider={13: fit, 26: fit}, detector=fit, cost=...).
    """
    netlist = netlist or spice.netlist()
    measured = model_fits.measure_dco(corner, f"{folder}/fit_dco", netlist, log)
    table = model_fits.fit_dco_table(measured["points"])
    log(f"# dco table: {table['f_lo'][0] / 1e9:.4f} to {table['f_hi'][-1] / 1e9:.4f} GHz, fine shape "
        f"error {table['fine_max_error'] * 100:.4f}% max over {len(model_fits.FINE_BANDS) * len(model_fits.FINE_CODES)} points")

    detector = model_fits.fit_detector(corner, f"{folder}/fit_detector", netlist)
    log(f"# detector: balance {detector['balance'] * 1e12:.2f} ps, late {detector['resolve'] * 1e12:.1f} ps "
        f"after the reference near balance, {detector['runs']} runs, cpu {detector['cpu_s']:.1f} s")

    divider = {}
    for modulus in (13, 26):
        band, fine = model_fits.table_preset(table, modulus / REF_PERIOD)
        fit = model_fits.fit_divider(corner, band, fine, modulus, f"{folder}/fit_divider", netlist)
        divider[modulus] = fit
        log(f"# divider N = {modulus} at band {band}, fine {fine}: delay {fit['delay'] * 1e12:.1f} ps, high "
            f"{fit['high_first']:.2f} then {fit['high_second']:.2f} DCO periods, cpu {fit['cpu_s']:.1f} s, "
            f"sim {fit['sim_ns']:.1f} ns")

    parts = [measured, detector] + list(divider.values())
    cost = dict(cpu_s=sum(part["cpu_s"] for part in parts), sim_ns=sum(part["sim_ns"] for part in parts),
                devices=max(part["devices"] for part in parts))
    return dict(dco=table, divider=divider, detector=detector, cost=cost, corner=corner["name"])


def fits_from_loop(dco_fit, divider_fit, balance, resolve=40e-12):
    """Model fits from the loop bench's own: its geometric DCO law, its divider
    fit at N = 26 (used at every N) and a detector balance point (s)."""
    points = [(band, fine, float(behaviour.dco_frequency(band, fine, dco_fit["f_band"], dco_fit["k_fine"],
                                                         dco_fit["band_ratio"], dco_fit["band_ref"])))
              for band in range(32) for fine in (0, 64, 128, 192, 255)]
    divider = dict(delay=divider_fit["delay"], duty=divider_fit["duty"], modulus=26)
    return dict(dco=model_fits.fit_dco_table(points), divider={13: dict(divider), 26: divider},
                detector=dict(balance=balance, resolve=resolve))


def save_fits(fits, path):
    Path(path).write_text(json.dumps(fits, indent=1, default=float))


def load_fits(path):
    fits = json.loads(Path(path).read_text())
    fits["divider"] = {int(modulus): fit for modulus, fit in fits["divider"].items()}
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
