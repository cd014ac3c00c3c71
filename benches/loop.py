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

from bbpll import lockrun, loop, settle, spice  # noqa: E402
from bbpll.waveform import WaveformError  # noqa: E402

MODULUS         = 26
TARGET_HZ       = MODULUS * 250e6
COSIM           = ROOT / "build/logic/bbpll_ctrl_cosim.so"
START_ERROR_PS  = 250.0
# The settling run ends 17 cycles into the fine tracking gear, which follows
# 255 cycles of the coarse one after the PRESET start, the gear in which the
# transistor runs start.
SETTLE_CYCLES   = 272
# The transistor detector sets the deck's cost. At 25.5 steps a DCO period
# the run at tt took 187 CPU seconds against 343 at 50.5, settled in the same
# cycle and ended 0.28 ps nearer zero, a tenth of a tracking step. A run
# that stops on a time step too small is repeated at the next count, as at
# ff_cold, where the run at 25.5 stopped 725 ns in.
SETTLE_STEPS    = (25.5, 26.5, 24.5)
MODEL_STEPS     = (500, 530, 470)
# Three transistor runs start settled in the fine tracking gear, side by
# side. The window run holds no step and gives the static error over whole
# periods of the limit cycle (about 8 cycles long at tt), the power and one
# conversion of the monitor. The two step runs move every reference edge
# from lock cycle STEP_CYCLE on by STEP_PS, late and then early, which the
# loop pulls in at about 0.6 ps a cycle and overshoots once before it
# returns into the limit cycle. At tt the second flip came 14 to 16 cycles
# after the step, past the end of a run 16 cycles long. Each
# run starts from the same settled state as its model run, because the
# model's limit cycle drifts out of phase with the deck's over a long
# quiet stretch.
WINDOW_CYCLES   = 22
WINDOW_PERIODS  = 2
# MON_CTRL in lock cycle 3: cycles 1 to 4 hold the monitor idle for the
# power, and the conversion ends within the window at tt.
ARM_CYCLE       = 3
STEP_PS         = 5.0
STEP_CYCLE      = 2
LOCK_CYCLES     = STEP_CYCLE + 19
STEPS           = dict(early=STEP_PS, late=-STEP_PS)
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
# Model runs beside the step runs
# ==============================================================================

def same_run_weights(fits, band, record):
    """Fine and tracking weights that a step run's own periods would give.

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


def settling_run(corner, fits, folder):
    """The settling run, repeated at the next step count when ngspice stops
    on a time step too small."""
    cpu = 0.0
    for attempt, steps in enumerate(SETTLE_STEPS):
        try:
            run = settle.settle(corner, fits, COSIM, spice.netlist(), folder, cycles=SETTLE_CYCLES,
                                start_error_ps=START_ERROR_PS, modulus=MODULUS,
                                max_step=1.0 / (TARGET_HZ * steps), edge_step=settle.EDGE_STEP)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(SETTLE_STEPS) - 1:
                raise
            print(f"# settling run at {steps:g} steps a DCO period stopped: time step too small; "
                  f"repeated at {SETTLE_STEPS[attempt + 1]:g}")
            cpu += getattr(error, "cpu_s", 0.0)
            continue
        run["steps"] = steps
        run["cpu_s"] += cpu
        return run


def model_step_run(corner, fits, band, fine, track, start_error_ps, step_ps, folder, attempts=3,
                   tolerance_ps=0.05):
    """The loop model from the same codes, gear and start error, with the same step.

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
    edges[model.START_CYCLE + STEP_CYCLE:] += step_ps * 1e-12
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


def compare_step(corner, fits, band, fine, track, figures, step_ps, folder, progress, label):
    """Model run beside one step run and the comparison of the two responses.

    Returns the model run and the comparison, or None for either with the
    reason printed; the bench then fails.
    """
    progress.start(f"model run, {label} step")
    try:
        run = model_step_run(corner, fits, band, fine, track, float(figures["error_ps"][0]), step_ps, folder)
        progress.end(run["sim_ns"], run["cpu_s"])
    except Exception as error:  # noqa: BLE001
        print(f"# model run, {label} step, failed: {type(error).__name__}: {error}")
        progress.end(0.0, note="failed")
        return None, None
    try:
        mismatch = loop.step_mismatch(figures["error_ps"], run["error_ps"], STEP_CYCLE, step_ps,
                                      (figures["late"], run["late"]))
    except WaveformError as error:
        print(f"# {label} step comparison not made: {error}")
        return run, None
    return run, mismatch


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


def print_step_table(label, figures, run, mismatch, step_ps):
    print(f"# {label} step run: step of {step_ps:g} ps at cycle {STEP_CYCLE}; response = (error before the step "
          f"- error) / step")
    print("# cycle  error_ps  late  fine  track  lock  response  model_ps  model_codes  model_response")
    response = np.full(figures["error_ps"].size, np.nan)
    try:
        response = loop.step_response(figures["error_ps"], STEP_CYCLE, step_ps)[0]
    except WaveformError as error:
        print(f"# {label} step response not formed: {error}")
    for k in range(figures["error_ps"].size):
        line = (f"# {k:5d}  {figures['error_ps'][k]:8.2f}  {figures['late'][k]:4d}  {figures['fine'][k]:4d}  "
                f"{figures['track'][k]:5d}  {figures['lock'][k]:4d}  {response[k]:8.3f}")
        if run is not None:
            line += f"  {run['error_ps'][k]:8.2f}  {run['fine'][k]:7d}, {run['track'][k]:2d}"
            line += f"  {mismatch['model'][k]:14.3f}" if mismatch is not None else ""
        print(line)


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {f"{key}": plain(item) for key, item in value.items() if key not in ("waves", "deck")}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    return value


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES,
                        help="cycles of the window run (longer for the doubled wire loads)")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = spice.run_folder("loop", corner["name"])
    for path in (COSIM, ROOT / "build/model/dco.osdi"):
        if not path.is_file():
            sys.exit(f"loop: missing {path.relative_to(ROOT)}; run make logic model")
    from bbpll import model

    cpu = {}
    progress = Progress(corner["name"])

    # The loop model's fit, as the model bench makes it, with the probe of
    # the transistor deck that the transistor runs start from
    progress.start("model fit (DCO points, detector, probe, held codes)")
    fits = model.make_fits(corner, folder / "fits", moduli=(MODULUS,), cosim=COSIM)
    progress.end(fits["cost"]["sim_ns"], fits["cost"]["cpu_s"])
    cpu["model fit"] = fits["cost"]["cpu_s"]
    probed = fits["probe_run"]
    band, fine, track = fits["codes"][MODULUS]
    held = fits["held"][MODULUS]
    weighted = model.at_modulus(fits, MODULUS)
    # the DCO at the start codes over the deck at the probe's
    ratio = held[(fine, track)][0] / probed["cycle_frequency"]
    detector = fits["detector"]

    # The settling run and the three transistor runs share no result, so
    # they run side by side, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=4) as pool:
        progress.start("settling run")
        settling = pool.submit(settling_run, corner, dict(dco=weighted["dco"], divider=fits["divider"][MODULUS],
                                                          preset=(band, fine)), folder / "settle")

        progress.start("transistor runs")
        common = dict(target_ps=detector["balance"] * 1e12, ratio=ratio, track=track)
        with_tdc = corner["name"] in TDC_CORNERS
        window_job = pool.submit(lockrun.main, corner, COSIM, probed, band, fine, folder / "window", lockrun.IC,
                                 args.window, cycles_in_lock=args.window, step_ps=0.0, tdc=with_tdc,
                                 arm=ARM_CYCLE if with_tdc else None, name="lock_window", **common)
        step_jobs = {label: pool.submit(lockrun.main, corner, COSIM, probed, band, fine, folder / f"step_{label}",
                                        lockrun.IC, STEP_CYCLE, cycles_in_lock=LOCK_CYCLES, step_ps=step_ps,
                                        tdc=False, name=f"lock_{label}", **common)
                     for label, step_ps in STEPS.items()}
        window_run = window_job.result()
        step_runs = {label: job.result() for label, job in step_jobs.items()}
        transistor_cpu = window_run["cpu_s"] + sum(run["cpu_s"] for run in step_runs.values())
        transistor_ns = window_run["sim_ns"] + sum(run["sim_ns"] for run in step_runs.values())
        progress.end(transistor_ns, transistor_cpu)
        settled = settling.result()
        progress.end(settled["sim_ns"], settled["cpu_s"], "settling run")
    cpu["window run"] = window_run["cpu_s"]
    for label, run in step_runs.items():
        cpu[f"{label} step run"] = run["cpu_s"]
    cpu["settling run"] = settled["cpu_s"]

    window_figures = lockrun.figures(window_run)
    step_figures = {label: lockrun.figures(run) for label, run in step_runs.items()}
    devices = spice.device_count(window_run["deck"])
    divider_fit = fits["divider"][MODULUS]
    print(f"# codes at {corner['name']}: band {band}, fine {fine}, track {track} (probe at fine "
          f"{fits['probe']['fine']}, deck over point run {fits['scale']:.5f}), divider delay "
          f"{divider_fit['delay'] * 1e12:.1f} ps from the (N+1)th DCO edge after the restart, duty "
          f"{divider_fit['duty']:.3f} (probe), detector balance {detector['balance_early'] * 1e12:.2f} ps after an "
          f"early decision and {detector['balance_late'] * 1e12:.2f} ps after a late one")

    # Settling run, judged from its first locked cycle
    lock_flags = np.asarray(settled["lock"])
    first_locked = int(np.argmax(lock_flags)) if np.any(lock_flags) else None
    settle_rule = dict(judged=0, peak_ps=float("nan"), spread_ps=float("nan"), growth_ps=float("nan"),
                       code_moves=0, period_checks=0, period_errors=0, locked=False)
    if first_locked is not None:
        after = slice(first_locked, None)
        settle_periods = loop.feedback_periods(settled["ref_edges"][after], settled["error_ps"][after] * 1e-12)
        settle_word = lockrun.code_word(settled["fine"], settled["track"])
        settle_rule = loop.lock_rule(settled["error_ps"][after], settle_word[after], settle_periods,
                                     settled["band"][after])
    print(f"# settling run: start error {settled['start_error_ps']:.1f} ps, lock flag from cycle "
          f"{first_locked if first_locked is not None else 'none'}, settled at cycle {settled['settled_cycle']}, "
          f"final mean {settled['final_mean_ps']:.2f} ps, final fine "
          f"{np.mean(settled['fine'][-loop.LOCK_JUDGED:]):.2f}, {settled['sim_ns']:.0f} ns at "
          f"{settled['steps']:g} steps a DCO period")

    # Model runs beside the step runs, from the same fit
    runs, mismatches = {}, {}
    for label, step_ps in STEPS.items():
        runs[label], mismatches[label] = compare_step(corner, weighted, band, fine, track, step_figures[label],
                                                      step_ps, folder / f"model_{label}", progress, label)
        cpu[f"model run, {label} step"] = runs[label]["cpu_s"] if runs[label] is not None else 0.0
    judged = all(mismatch is not None for mismatch in mismatches.values())

    # Count and sign over every transistor run
    all_runs = [window_figures] + list(step_figures.values())
    signs = [run["sign"] for run in all_runs]
    sign_early = sum(sign["early"] for sign in signs)
    sign_late = sum(sign["late"] for sign in signs)
    sign_wrong = sum(len(sign["wrong"]) for sign in signs)
    count_wrong = sum(run["count_errors"] for run in all_runs)
    rules = [run["rule"] for run in all_runs]
    locked = int(settled["settled"] and settle_rule["locked"] and all(rule["locked"] for rule in rules)
                 and count_wrong == 0 and sign_wrong == 0
                 and sign_early >= loop.SIGN_SIDE_CYCLES and sign_late >= loop.SIGN_SIDE_CYCLES)

    # Static error over whole limit-cycle periods of the window run
    periods = window_figures["static_periods"]
    if window_figures["static_span"] is not None:
        print(f"# static error over cycles {window_figures['static_span'][0]} to "
              f"{window_figures['static_span'][1] - 1} ({periods} limit-cycle periods) of the window run's "
              f"{args.window} cycles with no step")
        if periods < WINDOW_PERIODS:
            print(f"# static error not taken: {periods} whole limit-cycle period in the window, "
                  f"{WINDOW_PERIODS} needed")
            judged = False
    else:
        print(f"# static error not taken: {window_figures['static_note']}")
        judged = False

    # Records
    for label, run in [("window", window_figures)] + list(step_figures.items()):
        print(f"# {label} run: start error {run['error_ps'][0]:.2f} ps, counts {[int(count) for count in run['counts']]}")
    for label in STEPS:
        run = runs[label]
        if run is not None:
            print(f"# model run, {label} step: start error {run['error_ps'][0]:.2f} ps after {run['runs']} runs, "
                  f"{run['steps']} steps a DCO cycle, {run['sim_ns']:.0f} ns")
    print("# model parameters: band table from DCO point runs, scaled by the probe of the transistor deck over a "
          "DCO point run at its codes and time step; bit weights from DCO point runs at the held codes at the "
          "deck's time step, scaled alike; divider delay and duty from the probe; detector balance points from a "
          "bisection with the deck's drivers and loads; start error from each step run's first cycle")
    for label, run in step_figures.items():
        try:
            diagnostic = same_run_weights(fits, band, run)
        except Exception as error:  # noqa: BLE001
            print(f"# same-run diagnostic, {label} step, not formed: {type(error).__name__}: {error}")
            continue
        print(f"# same-run diagnostic, {label} step (not used by the model): fine bit weights "
              + " ".join(f"{weight:.3f}" for weight in diagnostic["weights"])
              + f", tracking weight {diagnostic['track_weight']:.4f}, offset {diagnostic['offset']:.3f}, from the "
              f"run's periods at (fine, track) "
              + ", ".join(f"{code} ({hz / 1e9:.5f} GHz, {count} cycles)"
                          for code, (hz, count) in diagnostic["held"].items()))
    print("# window run, no step; the monitor's MON_CTRL in cycle " + (f"{ARM_CYCLE}" if with_tdc else "none"))
    print("# cycle  error_ps  late  fine  track  lock")
    for k in range(window_figures["error_ps"].size):
        print(f"# {k:5d}  {window_figures['error_ps'][k]:8.2f}  {window_figures['late'][k]:4d}  "
              f"{window_figures['fine'][k]:4d}  {window_figures['track'][k]:5d}  {window_figures['lock'][k]:4d}")
    for label, step_ps in STEPS.items():
        print_step_table(label, step_figures[label], runs[label], mismatches[label], step_ps)
    monitor = window_figures["monitor"]
    if monitor["done"]:
        print(f"# monitor: code {monitor['code']} at the reference edge with {monitor['error_ps']:.2f} ps "
              f"measured at the detector inputs")
    used = cpu_now()
    print("# cpu_s by part: " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in cpu.items()))

    # Figures
    print(f"locked = {locked}")
    if judged:
        worst = max(mismatches, key=lambda label: mismatches[label]["mismatch_pct"])
        print(f"step_mismatch_pct = {mismatches[worst]['mismatch_pct']:.2f}")
    for label, mismatch in mismatches.items():
        if mismatch is None:
            continue
        print(f"step_mismatch_{label}_pct = {mismatch['mismatch_pct']:.2f}")
        print(f"step_window_{label}_last = {mismatch['window'][1]}")
        print(f"step_jump_{label}_transistor = {mismatch['jump_transistor']:.3f}")
        print(f"step_jump_{label}_model = {mismatch['jump_model']:.3f}")
    print(f"sign_cycles_early = {sign_early}")
    print(f"sign_cycles_late = {sign_late}")
    print_rule("window", window_figures["rule"])
    for label in STEPS:
        print_rule(f"step_{label}", step_figures[label]["rule"])
    print_rule("settle", settle_rule)
    if np.isfinite(window_figures["static_error_ps"]) and periods >= WINDOW_PERIODS:
        print(f"static_error_ps = {abs(window_figures['static_error_ps']):.3f}")
        print(f"static_error_signed_ps = {window_figures['static_error_ps']:.3f}")
    print(f"window_periods = {periods}")
    print(f"window_cycles = {args.window}")
    if np.isfinite(window_figures["power_mw"]):
        print(f"power_mw = {window_figures['power_mw']:.4f}")
        print(f"power_cycles = {window_figures['power_cycles']}")
    else:
        print("# power: not taken, the monitor's TDC is left out at this corner")
    print(f"count_errors = {count_wrong}")
    print(f"sign_errors = {sign_wrong}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.2f}")
    print(f"settle_cycle = {settled['settled_cycle'] if settled['settled'] else -1}")
    print(f"settle_lock_cycle = {first_locked if first_locked is not None else -1}")
    print(f"settle_final_error_ps = {settled['final_mean_ps']:.3f}")
    if monitor["done"]:
        print(f"monitor_code = {monitor['code']}")
        print(f"monitor_error_ps = {monitor['error_ps']:.3f}")
    elif corner["name"] in TDC_CORNERS:
        print("# monitor: no conversion finished in the transistor run")
        print("monitor_done = 0")
    else:
        print("# monitor: no conversion, the TDC is left out at this corner")
    sim_ns = fits["cost"]["sim_ns"] + settled["sim_ns"] + transistor_ns
    sim_ns += sum(run["sim_ns"] for run in runs.values() if run is not None)
    print(f"window_run_cycles = {lockrun.START_CYCLE + args.window}")
    print(f"window_run_cpu_s = {window_run['cpu_s']:.1f}")
    for label, run in step_runs.items():
        print(f"step_{label}_run_cycles = {lockrun.START_CYCLE + LOCK_CYCLES}")
        print(f"step_{label}_run_cpu_s = {run['cpu_s']:.1f}")
    print(f"transistor_run_cycles = {3 * lockrun.START_CYCLE + args.window + 2 * LOCK_CYCLES}")
    print(f"transistor_run_cpu_s = {transistor_cpu:.1f}")
    print(f"step_run_devices = {spice.device_count(step_runs['early']['deck'])}")
    print(f"devices = {devices}")
    print(f"sim_ns = {sim_ns:.1f}")
    print(f"cpu_s = {used:.1f}")

    summary = dict(corner=corner["name"], codes=(band, fine, track), fits=plain({key: value for key, value in
                                                                               fits.items() if key != "probe_run"}),
                   cpu_s=cpu, step_cycle=STEP_CYCLE, settle=plain(settled), settle_rule=settle_rule,
                   window=plain({key: value for key, value in window_figures.items() if key != "periods"}),
                   steps={label: dict(step_ps=STEPS[label],
                                      transistor=plain({key: value for key, value in step_figures[label].items()
                                                        if key != "periods"}),
                                      model=plain(runs[label]) if runs[label] is not None else None,
                                      mismatch=plain(mismatches[label]) if mismatches[label] is not None else None)
                          for label in STEPS})
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=str))
    if args.plot:
        from bbpll import plots
        plots.lock_transient(summary, args.plot)
    if not judged or any(run is None for run in runs.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
