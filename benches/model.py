#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/model.py    loop model: fits, cold starts, gating
# ------------------------------------------------------------------------------
import argparse
import hashlib
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import model, model_checks, model_deck, spice  # noqa: E402
from bbpll.model_figures import worst  # noqa: E402

MODULI = (13, 26)
PHASES = (0.0, 0.25, 0.5, 0.75)
RUN_US = 3.3
SWEEP_MODULI = tuple(range(13, 27))
SWEEP_FOLDER = ROOT / "build/run/cold_starts"


# ==============================================================================
# Cold starts
# ==============================================================================

def judge(result, modulus, phase):
    """Lock time that the row takes: a lock with band_fail set or with the
    feedback off the reference rate is no lock, and gives the run's planned
    length, since such a run stops early after its lock flag."""
    length = RUN_US * 1e-6
    reason = None
    figure = result["lock_time"]
    if not result["locked"]:
        reason = "did not lock by the end of its run"
        figure = length
    elif result["band_fail"]:
        reason = "locked with band_fail set"
        figure = length
    elif result["feedback_rate_error"] is None:
        # only a lock later than the limit leaves no window before the run ends
        reason = "locked too late for the 64-cycle feedback count"
    elif result["feedback_rate_error"] != 0:
        reason = f"false lock, feedback count off by {result['feedback_rate_error']} over 64 cycles"
        figure = length
    line = (f"# cold start N = {modulus}, start phase {phase:.2f}: "
            + (f"{reason}, {figure * 1e6:.3f} us taken" if reason else f"lock after {figure * 1e6:.3f} us")
            + f", band {result['band']}, fine {result['fine']}, states {'-'.join(map(str, result['state_path']))}"
            + f", cpu {result['cpu_s']:.1f} s, sim {result['sim_ns']:.0f} ns")
    return figure, reason, line


def cold_starts(corner, fits, folder, moduli, phases, log=print):
    rows = []
    for modulus in moduli:
        for index, phase in enumerate(phases):
            result = model.cold_start(corner, fits, folder, f"cold_n{modulus}_p{index}", modulus, phase,
                                      run_us=RUN_US)
            figure, reason, line = judge(result, modulus, phase)
            log(line)
            rows.append(dict(modulus=modulus, phase=phase, index=index, lock_us=figure * 1e6, failure=reason,
                             lock_flag_us=result["lock_time"] * 1e6 if result["locked"] else None,
                             band=result["band"], fine=result["fine"], band_fail=result["band_fail"],
                             feedback_error=result["feedback_rate_error"], states=result["state_path"],
                             edges_before_lock=result["edges_before_lock"], glitches=result["glitches"],
                             cpu_s=result["cpu_s"], sim_ns=result["sim_ns"]))
    return rows


# ==============================================================================
# Main
# ==============================================================================

def figures(rows):
    values = {}
    for modulus in MODULI:
        lock, _ = worst([row["lock_us"] for row in rows if row["modulus"] == modulus])
        values[f"lock_time_n{modulus}_us"] = lock
    values["edges_before_lock"] = sum(row["edges_before_lock"] for row in rows)
    values["gear_shift_glitches"] = sum(row["glitches"]["total"] for row in rows)
    values["gear_shift_narrow_pulses"] = sum(row["glitches"]["narrow"] for row in rows)
    values["gear_shift_short_periods"] = sum(row["glitches"]["short"] for row in rows)
    for row in rows:
        suffix = f"n{row['modulus']}_p{row['index']}"
        values[f"band_fail_{suffix}"] = row["band_fail"]
        error = row["feedback_error"]
        values[f"feedback_error_{suffix}"] = abs(error) if error is not None else 64
    return values


def sweep(corner, fits, folder, moduli=SWEEP_MODULI):
    """Cold starts at every N, on a copy of the logic library taken at the start,
    so that a library rebuilt meanwhile does not mix into one corner's runs.
    Rows of other N already in the corner's results are kept."""
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / model_deck.COSIM.name
    if not library.is_file():
        shutil.copy2(model_deck.COSIM, library)
    fits = dict(fits, cosim=str(library))
    digest = hashlib.sha256(library.read_bytes()).hexdigest()[:12]
    target = SWEEP_FOLDER / f"{corner['name']}.json"
    kept = []
    if target.is_file():
        earlier = json.loads(target.read_text())
        if earlier["logic_sha256"] != digest:
            raise model.ModelError(f"{target} comes from another logic library")
        kept = [row for row in earlier["rows"] if row["modulus"] not in moduli]
    rows = kept + cold_starts(corner, fits, folder, moduli, PHASES)
    summary = dict(corner=corner["name"], logic_sha256=digest, logic_mtime=os.path.getmtime(library), rows=rows,
                   fits=dict(balance_ps=fits["detector"]["balance"] * 1e12,
                             divider={str(n): dict(delay_ps=fit["delay"] * 1e12, duty=fit["duty"])
                                      for n, fit in fits["divider"].items()}))
    target.write_text(json.dumps(summary, indent=1, default=float))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--sweep", action="store_true", help="cold starts at N = 13 to 26 into build/run/cold_starts")
    parser.add_argument("--report", action="store_true", help="write doc/cold_starts.rst from the sweep")
    parser.add_argument("--fits", default=None, help="take the fits from this JSON file instead of transistor runs")
    parser.add_argument("--moduli", default=None, help="sweep only N in this range, for example 20-26")
    args = parser.parse_args()
    if args.report:
        from bbpll import model_report
        model_report.write(SWEEP_FOLDER, ROOT / "doc/cold_starts.rst")
        return 0

    corner = spice.corner(args.corner)
    folder = spice.run_folder("model", corner["name"])
    for path in (model_deck.OSDI, model_deck.COSIM):
        if not path.is_file():
            raise model.ModelError(f"missing {path.relative_to(ROOT)}; run make model logic")

    if args.fits:
        fits = model.load_fits(args.fits)
        print(f"# fits taken from {args.fits}, not from this run")
    else:
        fits = model.make_fits(corner, folder)
        model.save_fits(fits, folder / "fits.json")
    print(f"# model DCO at the probe's codes {fits['deck_error_ppm']:+.1f} ppm against the deck's own frequency "
          f"over a whole feedback period")
    print("# model parameters: band table from DCO point runs, scaled by the probe of the transistor deck over a "
          "DCO point run at its codes and time step; bit weights at each N from DCO point runs at the held codes "
          "at the deck's time step, scaled alike; divider at N = 26 from the probe, at N = 13 from its own run; "
          "detector balance points from a bisection with the deck's drivers and loads")
    if args.sweep:
        low, high = (int(n) for n in args.moduli.split("-")) if args.moduli else (SWEEP_MODULI[0], SWEEP_MODULI[-1])
        sweep(corner, fits, SWEEP_FOLDER / corner["name"], tuple(range(low, high + 1)))
        return 0


    rows = cold_starts(corner, fits, folder, MODULI, PHASES)
    values = figures(rows)
    values["deck_error_ppm"] = fits["deck_error_ppm"]
    values.update(model_checks.run(corner, fits, folder, log=print))

    runs_sim = sum(row["sim_ns"] for row in rows)
    values["devices"] = fits["cost"]["devices"]
    values["sim_ns"] = fits["cost"]["sim_ns"] + runs_sim
    used = os.times()
    values["cpu_s"] = used.user + used.system + used.children_user + used.children_system
    print(f"# cpu: fits {fits['cost']['cpu_s']:.1f} s, cold starts {sum(row['cpu_s'] for row in rows):.1f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if values.get("checks_failed", 0):
        print(f"model bench: {values['checks_failed']} bandwidth or calibration check could not give its figures",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
