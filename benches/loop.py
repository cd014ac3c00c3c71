#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/loop.py    closed loop: fits, settling run, transistor run
# ------------------------------------------------------------------------------
import argparse
import json
import os
import sys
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
# The settling run ends inside the coarse tracking gear (255 cycles after the
# PRESET start), the gear in which the transistor run starts from it.
SETTLE_CYCLES   = 248
# The transistor detector sets the deck's cost. At 25.5 steps a DCO period
# the run at tt took 187 CPU seconds against 343 at 50.5, settled in the same
# cycle and ended 0.28 ps nearer zero, a tenth of a tracking step.
SETTLE_STEPS    = 25.5
MODEL_STEPS     = (500, 530, 470)
LOCK_CYCLES     = 11
STEP_PS         = 10.0
STEP_CYCLE      = 1
IC              = ".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.xdco.n3)=0"
# The analog power row is held at tt alone, so only there does the transistor
# run carry the monitor's TDC, take the power and end a conversion. Elsewhere
# the TDC is left out, which saves a quarter of the run's CPU.
TDC_CORNERS     = ("tt",)


def cpu_now():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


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


# ==============================================================================
# Model run beside the transistor run
# ==============================================================================

def model_fits(dco_fit, divider_fit, detector, band, fine, record=None):
    """Fits of the loop model from this bench's own; None without a model.

    With the transistor run's record, the table DCO's fine bits are weighted
    to the frequencies that the deck ran at the codes it held for whole
    cycles.
    """
    try:
        from bbpll import model, model_fits as fitting
    except ImportError:
        return None
    fits = model.fits_from_loop(dco_fit, divider_fit, detector["balance"], detector["resolve"])
    if record is not None:
        if np.any(np.asarray(record["band"]) != band):
            raise RuntimeError("the transistor run left its band, so its codes give no fine weights")
        held = fitting.code_frequencies(np.asarray(record["error_ps"]) * 1e-12, record["fine"], MODULUS,
                                        lockrun.REF_PERIOD, skip=(STEP_CYCLE,), track=record["track"])
        fits["dco"]["weights"], fits["dco"]["fine_offset"], fits["weight_miss"], fits["dco"]["track_weight"] = \
            fitting.fine_weights(held, fits["dco"], band)
        fits["held_codes"] = held
    # The band table is a fit of its own; its miss at the run's codes is kept for the log.
    fits["table_error"] = float(model.table_frequency(fits["dco"], band, fine)) / law_hz(dco_fit, band, fine) - 1.0
    return fits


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


def model_step_run(corner, fits, band, fine, start_error_ps, folder, attempts=3, tolerance_ps=0.05):
    """The loop model from the same codes and start error, with the same step.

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
                                     max_step=1.0 / (TARGET_HZ * steps))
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
    with ThreadPoolExecutor(max_workers=1) as pool:

        # DCO and detector fits
        fitting = pool.submit(fit_detector, corner, folder / "fit_detector")
        dco_fit = fit_dco(corner, folder / "fit_dco")
        band, fine = dco_fit["band"], dco_fit["fine"]

        # Probe of the transistor deck
        probed = lockrun.probe(corner, COSIM, band, fine, folder / "lock", IC, 1.0 / dco_fit["reset_hz"],
                               1.0 / TARGET_HZ, MODULUS)
        detector = fitting.result()
        lap("fits and probe")

        # The law takes the deck's frequency at the probe's codes, because the
        # deck loads the ring differently from the point runs, and the preset
        # follows it.
        scale = probed["preset_frequency"] / law_hz(dco_fit["fit"], band, fine)
        law = dict(dco_fit["fit"], f_band=dco_fit["fit"]["f_band"] * scale)
        fine = preset_fine(law, band)
        ratio = law_hz(law, band, fine) / law_hz(law, band, dco_fit["fine"])

        # Settling run beside the transistor run
        fits = dict(dco=law, divider=probed["divider"], preset=(band, fine))
        settling = pool.submit(settle.settle, corner, fits, COSIM, spice.netlist(), folder / "settle",
                               cycles=SETTLE_CYCLES, start_error_ps=START_ERROR_PS, modulus=MODULUS,
                               max_step=1.0 / (TARGET_HZ * SETTLE_STEPS), edge_step=settle.EDGE_STEP)

        # Transistor run with the phase step
        result = lockrun.main(corner, COSIM, probed, band, fine, folder / "lock", IC,
                              target_ps=detector["balance"] * 1e12, cycles_in_lock=LOCK_CYCLES, step_ps=STEP_PS,
                              step_cycle=STEP_CYCLE, ratio=ratio, tdc=corner["name"] in TDC_CORNERS)
        settled = settling.result()
    cpu["transistor run"] = result["cpu_s"]
    cpu["settling run"] = settled["cpu_s"]
    mark = cpu_now()
    figures = lockrun.figures(result)
    rule = figures["rule"]
    devices = spice.device_count(result["deck"])
    divider_fit = figures["divider"]
    print(f"# fits at {corner['name']}: band {band}, fine {fine} (points {dco_fit['fine']}), "
          f"f_band {law['f_band'] / 1e9:.4f} GHz (deck over points {scale:.5f}), k_fine {law['k_fine']:.3e}, "
          f"band_ratio {law['band_ratio']:.4f}, divider delay {divider_fit['delay'] * 1e12:.1f} ps, "
          f"duty {divider_fit['duty']:.3f} (probe {probed['divider']['delay'] * 1e12:.1f} ps, "
          f"{probed['divider']['duty']:.3f}), detector balance {detector['balance'] * 1e12:.2f} ps")
    # The settling run is judged from its settled cycle on. Before it, four
    # one-code steps of the acquisition gear at tt left the behavioural DCO's
    # period unchanged, for a reason not found.
    held = slice(settled["settled_cycle"] or 0, None)
    settle_periods = loop.feedback_periods(settled["ref_edges"][held], settled["error_ps"][held] * 1e-12)
    settle_word = lockrun.code_word(settled["fine"], settled["track"])
    settle_rule = loop.lock_rule(settled["error_ps"][held], settle_word[held], settle_periods,
                                 settled["band"][held])
    print(f"# settling run: start error {settled['start_error_ps']:.1f} ps, settled at cycle "
          f"{settled['settled_cycle']}, final mean {settled['final_mean_ps']:.2f} ps, final fine "
          f"{np.mean(settled['fine'][-loop.LOCK_JUDGED:]):.2f}, {settled['sim_ns']:.0f} ns")

    # Model run beside it
    model_fit = model_fits(law, divider_fit, detector, band, fine, figures)
    model = None
    failed = False
    if model_fit is not None:
        try:
            model = model_step_run(corner, model_fit, band, fine, float(figures["error_ps"][0]), folder / "model")
        except Exception as error:  # noqa: BLE001
            # The bench still prints the transistor and settling figures, then fails.
            print(f"# model run failed: {type(error).__name__}: {error}")
            failed = True
    lap("model run")

    locked = int(settled["settled"] and settle_rule["locked"] and rule["locked"]
                 and figures["count_errors"] == 0 and figures["sign_errors"] == 0)
    print(f"# transistor run: start error {figures['error_ps'][0]:.2f} ps, counts "
          f"{[int(count) for count in figures['counts']]}")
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
              + f" (bit 0 first), tracking weight {model_fit['dco']['track_weight']:.4f}, offset "
              f"{model_fit['dco']['fine_offset']:.3f}, largest miss {model_fit['weight_miss']:.3f} codes, from the "
              f"deck at (fine, track) "
              + ", ".join(f"{code} ({hz / 1e9:.5f} GHz, {count} cycles)"
                          for code, (hz, count) in model_fit["held_codes"].items()))
    print(f"# step of {STEP_PS:g} ps at cycle {STEP_CYCLE}; response = (error before the step - error) / step")
    print("# cycle  error_ps  late  fine  track  lock  response  model_ps  model_codes  model_response")
    for k in range(figures["error_ps"].size):
        line = (f"# {k:5d}  {figures['error_ps'][k]:8.2f}  {figures['late'][k]:4d}  {figures['fine'][k]:4d}  "
                f"{figures['track'][k]:5d}  {figures['lock'][k]:4d}  {response[k]:8.3f}")
        if model is not None:
            line += f"  {model['error_ps'][k]:8.2f}  {model['fine'][k]:7d}, {model['track'][k]:2d}"
            line += f"  {mismatch['model'][k]:14.3f}" if mismatch is not None else ""
        print(line)
    monitor = figures["monitor"]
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
    print_rule("settle", settle_rule)
    print(f"static_error_ps = {abs(figures['static_error_ps']):.3f}")
    print(f"static_error_signed_ps = {figures['static_error_ps']:.3f}")
    if np.isfinite(figures["power_mw"]):
        print(f"power_mw = {figures['power_mw']:.4f}")
    else:
        print("# power: not taken, the monitor's TDC is left out at this corner")
    print(f"count_errors = {figures['count_errors']}")
    print(f"sign_errors = {figures['sign_errors']}")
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
    sim_ns += model["sim_ns"] if model is not None else 0.0
    print(f"devices = {devices}")
    print(f"sim_ns = {sim_ns:.1f}")
    print(f"cpu_s = {cpu_now():.1f}")

    summary = dict(corner=corner["name"], dco=dco_fit, law=law, divider=divider_fit, detector=detector, cpu_s=cpu,
                   settle=plain({key: value for key, value in settled.items()}), settle_rule=settle_rule,
                   lock=plain({key: value for key, value in figures.items() if key != "periods"}),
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
