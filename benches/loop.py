#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/loop.py    closed loop: fits, settling run, transistor runs
# ------------------------------------------------------------------------------
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import behaviour, dco, lockrun, loop, settle, spice  # noqa: E402
from bbpll.waveform import WaveformError  # noqa: E402

MODULUS         = 26
TARGET_HZ       = MODULUS * 250e6
COSIM           = ROOT / "build/logic/bbpll_ctrl_cosim.so"
START_ERROR_PS  = 250.0
# The settling run ends 17 cycles into the fine tracking gear, which follows
# 255 cycles of the coarse one after the PRESET start, the gear in which the
# transistor run starts.
SETTLE_CYCLES   = 272
# The transistor detector sets the deck's cost. At 25.5 steps a DCO period
# the run at tt took 187 CPU seconds against 343 at 50.5, settled in the same
# cycle and ended 0.28 ps nearer zero, a tenth of a tracking step.
SETTLE_STEPS    = 25.5
MODEL_STEPS     = (500, 530, 470)
# Two transistor runs start settled in the fine tracking gear, side by side
# on two cores. The window run holds no step for WINDOW_CYCLES and gives the
# static error over whole periods of the limit cycle, the power and one
# conversion of the monitor; at ss_hot twelve cycles held no whole period.
# The step run moves every reference edge from lock cycle STEP_CYCLE on by
# STEP_PS, which is pulled in at about 0.6 ps a cycle within 13 cycles. One
# run of both, 34 cycles, passed the bench's 40 minutes at tt in CI.
WINDOW_CYCLES   = 16
# MON_CTRL in lock cycle 3: cycles 1 to 4 hold the monitor idle for the
# power, and the conversion ends within the window at tt.
ARM_CYCLE       = 3
STEP_PS         = 6.0
STEP_CYCLE      = 2
LOCK_CYCLES     = STEP_CYCLE + 13
# codes of the DCO points that fit the model's fine and tracking weights
HELD_TRACKS     = tuple(range(4, 13))
HELD_FINES      = (-1, 1)
IC              = ".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.xdco.n3)=0"
# The analog power row is held at tt alone, so only there does the window
# run carry the monitor's TDC, take the power and end a conversion. Elsewhere
# the TDC is left out, which saves a quarter of the run's CPU.
TDC_CORNERS     = ("tt",)


def cpu_now():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


class Progress:
    """A line on standard error as each stage starts and ends."""

    def __init__(self, corner):
        self.corner = corner
        self.started = {}
        self.last = None

    def start(self, stage):
        self.started[stage] = (time.time(), cpu_now())
        self.last = stage
        print(f"loop {self.corner}: {stage} started", file=sys.stderr, flush=True)

    def end(self, sim_ns, cpu_s=None, stage=None, note="done"):
        stage = stage or self.last
        wall, cpu = self.started.pop(stage, (time.time(), cpu_now()))
        cpu_s = cpu_now() - cpu if cpu_s is None else cpu_s
        print(f"loop {self.corner}: {stage} {note}, {sim_ns:.1f} ns simulated, {cpu_s:.0f} CPU s, "
              f"{time.time() - wall:.0f} s", file=sys.stderr, flush=True)


# ==============================================================================
# DCO fit
# ==============================================================================

def fit_dco(corner, folder):
    """Band and fine code nearest the target on the transistor DCO, and a local fit."""
    measured = {}
    simulated = []

    def at(band, fine):
        if (band, fine) not in measured:
            point = dco.point(corner, band, fine, folder, guess=TARGET_HZ)
            measured[(band, fine)] = point["frequency"]
            simulated.append(point["sim_s"])
        return measured[(band, fine)]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, 128) < TARGET_HZ:
            low = middle
        else:
            high = middle
    band = loop.nearest_band({b: at(b, 128) for b in (low, high)}, TARGET_HZ)
    fine = dco.fine_code_for({0: at(band, 0), 128: at(band, 128), 255: at(band, 255)}, TARGET_HZ)
    fine = dco.fine_code_for({code: at(band, code) for code in sorted({max(fine - 24, 0), fine,
                                                                       min(fine + 24, 255), 0, 255})}, TARGET_HZ)
    points = [(band, code, at(band, code)) for code in sorted({max(fine - 3, 0), fine, min(fine + 3, 255)})]
    points += [(b, 128, at(b, 128)) for b in (band - 1, band + 1) if 0 <= b <= 31]
    fit = behaviour.fit_dco(points, band)

    # The fine gain is taken over the few codes that the tracking gear visits.
    # At ss_hot the steps there were a fifth larger than the slope over 32 codes.
    local = [(code, f) for b, code, f in points if b == band]
    slope = np.polyfit([code for code, _ in local], [f for _, f in local], 1)[0]
    fit["k_fine"] = float(slope / fit["f_band"])
    fit["f_band"] = float(at(band, fine) - slope * (fine - 128))
    reset_hz = at(lockrun.RESET_BAND, lockrun.RESET_FINE)
    return dict(fit=fit, band=band, fine=fine, reset_hz=reset_hz, points=len(measured),
                sim_ns=sum(simulated) * 1e9)


def held_points(corner, band, fine, scale, folder):
    """The deck's frequency at the codes that the transistor runs will hold.

    DCO point runs at the preset fine code over the tracking codes of the
    limit cycle and the step, and at the fine codes either side, are scaled by
    the deck over the point runs at the probe's codes, because the deck loads
    the ring differently. Returns (fine, track): (Hz, 1) and the simulated ns.
    """
    codes = [(fine, track) for track in HELD_TRACKS]
    codes += [(fine + shift, lockrun.TRACK_MID) for shift in HELD_FINES if 0 <= fine + shift <= 255]
    held, simulated = {}, 0.0
    for code, track in codes:
        point = dco.point(corner, band, code, folder, guess=TARGET_HZ, track=track)
        held[(code, track)] = (point["frequency"] * scale, 1)
        simulated += point["sim_s"]
    return held, simulated * 1e9


# ==============================================================================
# Model run beside the step run
# ==============================================================================

def model_fits(dco_fit, divider_fit, detector, band, fine, held=None):
    """Fits of the loop model from this bench's block runs; None without a model.

    held maps (fine, track) to the deck's frequency there, from DCO point
    runs, and the table DCO's fine bits and tracking weight are fitted to it.
    """
    try:
        from bbpll import model, model_fits as fitting
    except ImportError:
        return None
    fits = model.fits_from_loop(dco_fit, divider_fit, detector["balance"], detector["resolve"])
    if held is not None:
        weighted = fitting.code_weights(held, fits["dco"], band)
        fits["weight_miss"] = weighted.pop("miss")
        fits["dco"].update(weighted)
        fits["held_codes"] = held
    # The band table is a fit of its own; its miss at the run's codes is kept for the log.
    fits["table_error"] = float(model.table_frequency(fits["dco"], band, fine)) / law_hz(dco_fit, band, fine) - 1.0
    return fits


def same_run_weights(fits, band, record):
    """Fine and tracking weights that the step run's own periods would give.

    Printed beside the model's weights as a diagnostic only, because the
    model compared with that run must take nothing from it.
    """
    from bbpll import model_fits as fitting
    if np.any(np.asarray(record["band"]) != band):
        raise RuntimeError("the step run left its band, so its codes give no fine weights")
    held = fitting.code_frequencies(np.asarray(record["error_ps"]) * 1e-12, record["fine"], MODULUS,
                                    lockrun.REF_PERIOD, skip=(STEP_CYCLE,), track=record["track"])
    weights, offset, miss, track_weight = fitting.fine_weights(held, fits["dco"], band)
    return dict(weights=weights, offset=offset, miss=miss, track_weight=track_weight, held=held)


def law_hz(law, band, fine):
    return float(behaviour.dco_frequency(band, fine, law["f_band"], law["k_fine"], law["band_ratio"],
                                         law["band_ref"]))


def preset_fine(law, band):
    """Fine code of the fitted law nearest the target in the given band."""
    base = float(behaviour.dco_frequency(band, behaviour.FINE_MID, law["f_band"], 0.0, law["band_ratio"],
                                         law["band_ref"]))
    fine = int(round(behaviour.FINE_MID + (TARGET_HZ / base - 1.0) / law["k_fine"]))
    if not 0 <= fine <= 255:
        raise RuntimeError(f"the fitted law needs fine code {fine} in band {band}")
    return fine


def fit_detector(corner, folder):
    """Balance point of the transistor detector, as the loop model takes it."""
    from bbpll import model_fits
    return model_fits.fit_detector(corner, folder)


def model_step_run(corner, fits, band, fine, track, start_error_ps, folder, attempts=3, tolerance_ps=0.05):
    """The loop model from the same codes, gear and start error, with the same window and step.

    The request is corrected by the first error that the model actually
    shows, because its start timing missed by up to 3 ps at tt. The run
    takes 500 steps a DCO cycle, because at 50 the DCO edge that launched
    the first feedback edge could land a whole step (3 ps) late, and the
    correction then moved every later edge 3 ps early. That edge still lands
    one step (0.3 ps) late for some requests, so the first error jumps by a
    step as the request moves, and at ss_hot the transistor run's start fell
    into such a gap. The run is then repeated at 530 and 470 steps a cycle,
    whose time points put the gaps elsewhere.
    """
    from bbpll import model

    edges = model.reference_edges(model.START_CYCLE + LOCK_CYCLES + 2)
    edges[model.START_CYCLE + STEP_CYCLE:] += STEP_PS * 1e-12
    window = slice(model.START_CYCLE, model.START_CYCLE + LOCK_CYCLES)
    cpu, sim, misses = 0.0, 0.0, []
    for steps in MODEL_STEPS:
        request, tried = start_error_ps, []
        for _ in range(attempts):
            run = model.preset_start(corner, fits, folder, "step", MODULUS, "track", request * 1e-12,
                                     cycles=LOCK_CYCLES, band=band, fine=fine, edges=edges,
                                     max_step=1.0 / (TARGET_HZ * steps), settled=True,
                                     extra_writes=[(model.RESET_CYCLES + 2, "GEAR_TRK",
                                                    lockrun.GEAR_TRK_GAINS | (track << 12))])
            cpu, sim = cpu + run["cpu_s"], sim + run["sim_ns"]
            record = run["cycles"]
            if record["error"][window].size < LOCK_CYCLES:
                raise RuntimeError(f"the model run recorded {record['error'][window].size} cycles in lock")
            miss = record["error"][window][0] * 1e12 - start_error_ps
            misses.append(miss)
            if abs(miss) <= tolerance_ps:
                break
            tried.append((request, miss))
            request = loop.next_start_request(tried)
        if abs(miss) <= tolerance_ps:
            break
    else:
        raise RuntimeError(f"the model run starts {min(misses, key=abs):.2f} ps off the transistor run at "
                           f"best after {len(misses)} runs")
    return dict(error_ps=record["error"][window] * 1e12, fine=record["fine"][window], track=record["track"][window],
                late=record["late"][window], request_ps=request, steps=steps, runs=len(misses), cpu_s=cpu,
                sim_ns=sim)


# ==============================================================================
# Report
# ==============================================================================

def print_rule(prefix, rule):
    print(f"{prefix}_judged = {rule['judged']}")
    print(f"{prefix}_peak_ps = {rule['peak_ps']:.3f}")
    print(f"{prefix}_spread_ps = {rule['spread_ps']:.3f}")
    print(f"{prefix}_growth_ps = {rule['growth_ps']:.3f}")
    print(f"{prefix}_code_moves = {rule['code_moves']}")
    print(f"{prefix}_period_checks = {rule['period_checks']}")
    print(f"{prefix}_period_errors = {rule['period_errors']}")
    print(f"{prefix}_locked = {int(rule['locked'])}")


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items() if key not in ("waves", "deck")}
    return value


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = spice.run_folder("loop", corner["name"])
    for path in (COSIM, ROOT / "build/model/dco.osdi"):
        if not path.is_file():
            sys.exit(f"loop: missing {path.relative_to(ROOT)}; run make logic model")
    cpu = {}
    mark = cpu_now()

    def lap(part):
        nonlocal mark
        now = cpu_now()
        cpu[part] = now - mark
        mark = now

    # The detector's fit, the settling run and the transistor deck share no
    # result, so the first two run on a second core beside the deck and the
    # bench's wall time is that of the DCO fit and the deck's two runs.
    progress = Progress(corner["name"])
    with ThreadPoolExecutor(max_workers=2) as pool:

        # DCO and detector fits
        progress.start("block fits (DCO points, detector bisection)")
        fitting = pool.submit(fit_detector, corner, folder / "fit_detector")
        dco_fit = fit_dco(corner, folder / "fit_dco")
        band, fine = dco_fit["band"], dco_fit["fine"]
        detector = fitting.result()
        progress.end(dco_fit["sim_ns"] + detector["sim_ns"])

        # Probe of the transistor deck
        progress.start("probe")
        probed = lockrun.probe(corner, COSIM, band, fine, folder / "lock", IC, 1.0 / dco_fit["reset_hz"],
                               1.0 / TARGET_HZ, MODULUS, settled=True)
        progress.end(probed["sim_ns"])

        # The law takes the deck's frequency over a whole feedback period at
        # the probe's codes, because the deck loads the ring differently from
        # the point runs, and the preset follows it. Part of a period read
        # 0.015% slower at ff_cold than the deck ran in lock.
        scale = probed["cycle_frequency"] / law_hz(dco_fit["fit"], band, fine)
        law = dict(dco_fit["fit"], f_band=dco_fit["fit"]["f_band"] * scale)
        fine = preset_fine(law, band)

        # DCO points at the codes the run will hold, for the model's weights
        progress.start("DCO points at the held codes")
        held, held_ns = held_points(corner, band, fine, scale, folder / "held_points")
        progress.end(held_ns)
        lap("fits, probe and held-code points")

        # The run starts settled, at the tracking code nearest the target, so
        # that the slow integrator of the fine tracking gear has no way to go.
        # At tt, a start at track 8 with the target 0.75 codes below drifted
        # 0.19 ps a cycle for nine cycles with the integrator still on 8.
        track = min(HELD_TRACKS, key=lambda code: abs(held[(fine, code)][0] - TARGET_HZ))
        ratio = held[(fine, track)][0] / probed["cycle_frequency"]

        # Settling run beside the transistor run
        progress.start("settling run (second core)")
        fits = dict(dco=law, divider=probed["divider"], preset=(band, fine))
        settling = pool.submit(settle.settle, corner, fits, COSIM, spice.netlist(), folder / "settle",
                               cycles=SETTLE_CYCLES, start_error_ps=START_ERROR_PS, modulus=MODULUS,
                               max_step=1.0 / (TARGET_HZ * SETTLE_STEPS), edge_step=settle.EDGE_STEP)

        # Transistor runs: the quiet window and the step, side by side
        progress.start("transistor runs (window run on a third core)")
        common = dict(target_ps=detector["balance"] * 1e12, ratio=ratio, track=track)
        with_tdc = corner["name"] in TDC_CORNERS
        windowed = pool.submit(lockrun.main, corner, COSIM, probed, band, fine, folder / "window", IC, WINDOW_CYCLES,
                               cycles_in_lock=WINDOW_CYCLES, step_ps=0.0, tdc=with_tdc,
                               arm=ARM_CYCLE if with_tdc else None, name="lock_window", **common)
        result = lockrun.main(corner, COSIM, probed, band, fine, folder / "lock", IC, STEP_CYCLE,
                              cycles_in_lock=LOCK_CYCLES, step_ps=STEP_PS, tdc=False, name="lock_step", **common)
        window_run = windowed.result()
        progress.end(result["sim_ns"] + window_run["sim_ns"], result["cpu_s"] + window_run["cpu_s"])
        settled = settling.result()
        progress.end(settled["sim_ns"], settled["cpu_s"], "settling run (second core)")
    cpu["window run"] = window_run["cpu_s"]
    cpu["step run"] = result["cpu_s"]
    cpu["settling run"] = settled["cpu_s"]
    mark = cpu_now()
    figures = lockrun.figures(result)
    window_figures = lockrun.figures(window_run)
    rule, window_rule = figures["rule"], window_figures["rule"]
    devices = spice.device_count(window_run["deck"])
    divider_fit = probed["divider"]
    print(f"# fits at {corner['name']}: band {band}, fine {fine} (points {dco_fit['fine']}), "
          f"f_band {law['f_band'] / 1e9:.4f} GHz (deck over points {scale:.5f}), k_fine {law['k_fine']:.3e}, "
          f"band_ratio {law['band_ratio']:.4f}, divider delay {divider_fit['delay'] * 1e12:.1f} ps, "
          f"duty {divider_fit['duty']:.3f} (probe; step run {figures['divider']['delay'] * 1e12:.1f} ps, "
          f"{figures['divider']['duty']:.3f}), detector balance {detector['balance'] * 1e12:.2f} ps")
    # The settling run is judged from its settled cycle on. Before it, four
    # one-code steps of the acquisition gear at tt left the behavioural DCO's
    # period unchanged, for a reason not found.
    after = slice(settled["settled_cycle"] or 0, None)
    settle_periods = loop.feedback_periods(settled["ref_edges"][after], settled["error_ps"][after] * 1e-12)
    settle_word = lockrun.code_word(settled["fine"], settled["track"])
    settle_rule = loop.lock_rule(settled["error_ps"][after], settle_word[after], settle_periods,
                                 settled["band"][after])
    print(f"# settling run: start error {settled['start_error_ps']:.1f} ps, settled at cycle "
          f"{settled['settled_cycle']}, final mean {settled['final_mean_ps']:.2f} ps, final fine "
          f"{np.mean(settled['fine'][-loop.LOCK_JUDGED:]):.2f}, {settled['sim_ns']:.0f} ns")

    # Model run from the block fits alone, started at the step run's first error
    model_fit = model_fits(law, divider_fit, detector, band, fine, held)
    model = None
    failed = False
    if model_fit is not None:
        progress.start("model run")
        try:
            model = model_step_run(corner, model_fit, band, fine, track, float(figures["error_ps"][0]),
                                   folder / "model")
            progress.end(model["sim_ns"], model["cpu_s"])
        except Exception as error:  # noqa: BLE001
            # The bench still prints the transistor and settling figures, then fails.
            print(f"# model run failed: {type(error).__name__}: {error}")
            progress.end(0.0, note="failed")
            failed = True
    lap("model run")

    locked = int(settled["settled"] and settle_rule["locked"] and rule["locked"] and window_rule["locked"]
                 and all(run["count_errors"] == 0 and run["sign_errors"] == 0 for run in (figures, window_figures)))
    for label, run in (("window run", window_figures), ("step run", figures)):
        print(f"# {label}: start error {run['error_ps'][0]:.2f} ps, counts {[int(count) for count in run['counts']]}")
    judged = True
    mismatch = None
    response = np.full(figures["error_ps"].size, np.nan)
    try:
        response = loop.step_response(figures["error_ps"], STEP_CYCLE, STEP_PS)[0]
    except WaveformError as error:
        print(f"# transistor step response not judged: {error}")
        judged = False
    try:
        if model is not None:
            mismatch = loop.step_mismatch(figures["error_ps"], model["error_ps"], STEP_CYCLE, STEP_PS,
                                          (figures["late"], model["late"]))
    except WaveformError as error:
        print(f"# step comparison not made: {error}")
        judged = False
    if model is None and not failed:
        print("# model run: the loop model is not built, so the step comparison was not made")
    elif model is None:
        pass
    else:
        print(f"# model run: start error {model['error_ps'][0]:.2f} ps after {model['runs']} runs, "
              f"{model['steps']} steps a DCO cycle, band table miss "
              f"{model_fit['table_error'] * 1e6:.1f} ppm, {model['sim_ns']:.0f} ns")
        print("# model run: fine bit weights " + " ".join(f"{weight:.3f}" for weight in model_fit["dco"]["weights"])
              + f" (bit 0 first), tracking weight {model_fit['dco']['track_weight']:.4f} with bit weights "
              + " ".join(f"{weight:.3f}" for weight in model_fit["dco"].get("track_bits", [1.0] * 4))
              + f" (bit 0 first), offset "
              f"{model_fit['dco']['fine_offset']:.3f}, largest miss {model_fit['weight_miss']:.3f} codes, from DCO "
              f"points scaled to the deck at (fine, track) "
              + ", ".join(f"{code} ({hz / 1e9:.5f} GHz)" for code, (hz, _) in model_fit["held_codes"].items()))
        print("# model parameters: DCO band law and held-code weights from DCO point runs scaled by the probe, "
              "divider delay and duty from the probe, detector balance from its bisection, start error from the "
              "step run's first cycle")
    try:
        diagnostic = same_run_weights(model_fit, band, figures) if model_fit is not None else None
    except Exception as error:  # noqa: BLE001
        print(f"# same-run diagnostic not formed: {type(error).__name__}: {error}")
        diagnostic = None
    if diagnostic is not None:
        print("# same-run diagnostic (not used by the model): fine bit weights "
              + " ".join(f"{weight:.3f}" for weight in diagnostic["weights"])
              + f", tracking weight {diagnostic['track_weight']:.4f}, offset {diagnostic['offset']:.3f}, from the "
              f"step run's periods at (fine, track) "
              + ", ".join(f"{code} ({hz / 1e9:.5f} GHz, {count} cycles)"
                          for code, (hz, count) in diagnostic["held"].items()))
    if window_figures["static_span"] is not None:
        print(f"# static error over cycles {window_figures['static_span'][0]} to "
              f"{window_figures['static_span'][1] - 1} ({window_figures['static_periods']} limit-cycle periods) "
              f"of the window run's {WINDOW_CYCLES} cycles with no step")
    else:
        print(f"# static error not taken: {window_figures['static_note']}")
        judged = False
    print("# window run, no step; the monitor's MON_CTRL in cycle " + (f"{ARM_CYCLE}" if with_tdc else "none"))
    print("# cycle  error_ps  late  fine  track  lock")
    for k in range(window_figures["error_ps"].size):
        print(f"# {k:5d}  {window_figures['error_ps'][k]:8.2f}  {window_figures['late'][k]:4d}  "
              f"{window_figures['fine'][k]:4d}  {window_figures['track'][k]:5d}  {window_figures['lock'][k]:4d}")
    print(f"# step run: step of {STEP_PS:g} ps at cycle {STEP_CYCLE}; response = (error before the step - error) "
          f"/ step")
    print("# cycle  error_ps  late  fine  track  lock  response  model_ps  model_codes  model_response")
    for k in range(figures["error_ps"].size):
        line = (f"# {k:5d}  {figures['error_ps'][k]:8.2f}  {figures['late'][k]:4d}  {figures['fine'][k]:4d}  "
                f"{figures['track'][k]:5d}  {figures['lock'][k]:4d}  {response[k]:8.3f}")
        if model is not None:
            line += f"  {model['error_ps'][k]:8.2f}  {model['fine'][k]:7d}, {model['track'][k]:2d}"
            line += f"  {mismatch['model'][k]:14.3f}" if mismatch is not None else ""
        print(line)
    monitor = window_figures["monitor"]
    if monitor["done"]:
        print(f"# monitor: code {monitor['code']} at the reference edge with {monitor['error_ps']:.2f} ps "
              f"measured at the detector inputs")
    print("# cpu_s by part: " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in cpu.items()))

    print(f"locked = {locked}")
    if mismatch is not None:
        print(f"step_mismatch_pct = {mismatch['mismatch_pct']:.2f}")
        print(f"step_window_last = {mismatch['window'][1]}")
        print(f"step_jump_transistor = {mismatch['jump_transistor']:.3f}")
        print(f"step_jump_model = {mismatch['jump_model']:.3f}")
    print_rule("lock", rule)
    print_rule("window", window_rule)
    print_rule("settle", settle_rule)
    if np.isfinite(window_figures["static_error_ps"]):
        print(f"static_error_ps = {abs(window_figures['static_error_ps']):.3f}")
        print(f"static_error_signed_ps = {window_figures['static_error_ps']:.3f}")
        print(f"static_periods = {window_figures['static_periods']}")
    print(f"static_window_cycles = {WINDOW_CYCLES}")
    if np.isfinite(window_figures["power_mw"]):
        print(f"power_mw = {window_figures['power_mw']:.4f}")
        print(f"power_cycles = {window_figures['power_cycles']}")
    else:
        print("# power: not taken, the monitor's TDC is left out at this corner")
    print(f"count_errors = {figures['count_errors'] + window_figures['count_errors']}")
    print(f"sign_errors = {figures['sign_errors'] + window_figures['sign_errors']}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.2f}")
    print(f"settle_cycle = {settled['settled_cycle'] if settled['settled'] else -1}")
    print(f"settle_final_error_ps = {settled['final_mean_ps']:.3f}")
    if monitor["done"]:
        print(f"monitor_code = {monitor['code']}")
        print(f"monitor_error_ps = {monitor['error_ps']:.3f}")
    elif corner["name"] in TDC_CORNERS:
        print("# monitor: no conversion finished in the transistor run")
        print("monitor_done = 0")
    else:
        print("# monitor: no conversion, the TDC is left out at this corner")
    sim_ns = dco_fit["sim_ns"] + detector["sim_ns"] + probed["sim_ns"] + settled["sim_ns"] + result["sim_ns"]
    sim_ns += window_run["sim_ns"] + (model["sim_ns"] if model is not None else 0.0)
    print(f"window_run_cycles = {lockrun.START_CYCLE + WINDOW_CYCLES}")
    print(f"window_run_cpu_s = {window_run['cpu_s']:.1f}")
    print(f"step_run_cycles = {lockrun.START_CYCLE + LOCK_CYCLES}")
    print(f"step_run_cpu_s = {result['cpu_s']:.1f}")
    print(f"transistor_run_cycles = {2 * lockrun.START_CYCLE + WINDOW_CYCLES + LOCK_CYCLES}")
    print(f"transistor_run_cpu_s = {result['cpu_s'] + window_run['cpu_s']:.1f}")
    print(f"step_run_devices = {spice.device_count(result['deck'])}")
    print(f"devices = {devices}")
    print(f"sim_ns = {sim_ns:.1f}")
    print(f"cpu_s = {cpu_now():.1f}")

    summary = dict(corner=corner["name"], dco=dco_fit, law=law, divider=divider_fit, detector=detector, cpu_s=cpu,
                   step_cycle=STEP_CYCLE, held_codes={f"{code}": value for code, value in held.items()},
                   settle=plain({key: value for key, value in settled.items()}), settle_rule=settle_rule,
                   lock=plain({key: value for key, value in figures.items() if key != "periods"}),
                   window=plain({key: value for key, value in window_figures.items() if key != "periods"}),
                   model=plain(model) if model is not None else None,
                   mismatch=plain(mismatch) if mismatch is not None else None)
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=str))
    if args.plot:
        from bbpll import plots
        plots.lock_transient(summary, args.plot)
    if failed or not judged:
        sys.exit(1)


if __name__ == "__main__":
    main()
