#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/logic.py    self-checking logic testbench and cosim smoke run
# ------------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import logic_bench, model_report, spice  # noqa: E402

RTL = [ROOT / "logic/rtl" / name for name in
       ("bbpll_sync.sv", "bbpll_edge_count.sv", "bbpll_regs.sv", "bbpll_pi_filter.sv", "bbpll_lock_detect.sv",
        "bbpll_ref_watch.sv", "bbpll_dco_tables.sv", "bbpll_band_model.sv", "bbpll_sequencer.sv",
        "bbpll_monitor_ctrl.sv", "bbpll_ctrl.sv")]
TESTBENCH = [ROOT / "logic/tb" / name for name in
             ("bbpll_analog_model.sv", "tdc_monitor_model.sv", "bbpll_ctrl_tb.sv")]
TB_INCLUDE = ROOT / "logic/tb"
WRAPPER = ROOT / "logic/rtl/bbpll_ctrl_cosim.sv"
SMOKE_DECK = ROOT / "logic/tb/cosim_smoke.sp"
SMOKE_STIMULUS = ROOT / "logic/tb/cosim_smoke.stim"

# Testbench runs side by side, one simulator each
RUNS_AT_ONCE = 3


class BenchError(RuntimeError):
    pass


def command(arguments, folder, name, minutes):
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {minutes} minutes") from None
    except OSError as error:
        raise BenchError(f"{name}: {error}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{name} exit {done.returncode} (log {folder / name}.log)")
    return text


# ==============================================================================
# Icarus testbench
# ==============================================================================

def compile_testbench(folder):
    image = folder / "bbpll_ctrl_tb.vvp"
    command(["iverilog", "-g2012", "-I", str(TB_INCLUDE), "-o", str(image)]
            + [str(path) for path in RTL + TESTBENCH], folder, "iverilog", 2)
    return image


def drift_run(image, corner_index, modulus):
    return ["vvp", "-n", str(image), f"+drift_corner={corner_index}", f"+drift_n={modulus}"]


def run_testbench(folder):
    """The testbench's cases, then each drift case in a run of its own."""
    image = compile_testbench(folder)
    # The testbench ends itself after 2 ms of simulated time; the wall-clock
    # limit only guards a hang, inside signoff's 15 minutes. At 3 minutes it
    # stopped the testbench in CI beside the loop bench's nine simulations.
    runs = {"testbench": ["vvp", "-n", str(image)]}
    for index, corner_name in enumerate(logic_bench.DRIFT_CORNERS):
        for modulus in logic_bench.DRIFT_MODULI:
            runs[logic_bench.drift_case_name(corner_name, modulus)] = drift_run(image, index, modulus)
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        texts = {name: pool.submit(command, arguments, folder, name, 9) for name, arguments in runs.items()}
        texts = {name: future.result() for name, future in texts.items()}
    result = logic_bench.parse_testbench(texts.pop("testbench"))
    drifts = {name: logic_bench.parse_drift(text) for name, text in texts.items()}
    return result, drifts


# ==============================================================================
# d_cosim build and smoke deck
# ==============================================================================

def build_cosim(folder):
    # vlnggen names the library after the first .v file and builds in the
    # current folder. The "--" keeps ngspice from reading -sv as its own option.
    build = folder / "cosim"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    shutil.copy(WRAPPER, build / "bbpll_ctrl_cosim.v")
    command(["ngspice", "--", "vlnggen", "-sv", "-Wno-fatal", "--top-module", "bbpll_ctrl_cosim"]
            + [str(path) for path in RTL] + ["bbpll_ctrl_cosim.v"], build, "vlnggen", 5)
    library = build / "bbpll_ctrl_cosim.so"
    if not library.is_file():
        raise BenchError(f"vlnggen wrote no library (log {build}/vlnggen.log)")
    command([sys.executable, str(ROOT / "logic/tb/check_cosim_ports.py"),
             str(build / "bbpll_ctrl_cosim_obj_dir/Vlng.h")], build, "ports", 1)
    return library


def run_smoke(folder, library):
    deck = SMOKE_DECK.read_text()
    deck = deck.replace('"build/logic/bbpll_ctrl_cosim.so"', f'"{library}"')
    deck = deck.replace('"logic/tb/cosim_smoke.stim"', f'"{SMOKE_STIMULUS}"')
    result = spice.run(deck, folder, "cosim_smoke", tstop=320e-9, minutes=2)
    return logic_bench.smoke_failures(result["values"])


# ==============================================================================
# Drift at every N (outside CI)
# ==============================================================================

def drift_sweep(target, jobs):
    folder = (ROOT / "build/run/drift_sweep").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_testbench(folder)
    cases = [(index, corner_name, modulus) for index, corner_name in enumerate(logic_bench.DRIFT_CORNERS)
             for modulus in logic_bench.SWEEP_MODULI]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        texts = {(corner_name, modulus): pool.submit(command, drift_run(image, index, modulus), folder,
                                                     logic_bench.drift_case_name(corner_name, modulus), 9)
                 for index, corner_name, modulus in cases}
        runs = {case: logic_bench.parse_drift(future.result()) for case, future in texts.items()}
    Path(target).write_text(logic_bench.drift_report(runs, model_report.commit(ROOT)))
    return sum(run["failures"] for run in runs.values())


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="logic testbench (RTL, no corners)")
    parser.add_argument("--corner", help="accepted for a uniform command line; RTL has no corner")
    parser.add_argument("--drift-sweep", metavar="RST", help="drift case at every N and corner, written to RST")
    parser.add_argument("--jobs", type=int, default=RUNS_AT_ONCE, help="simulations side by side")
    arguments = parser.parse_args()

    if arguments.drift_sweep:
        before = os.times()
        try:
            failures = drift_sweep(arguments.drift_sweep, arguments.jobs)
        except (BenchError, logic_bench.LogicBenchError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        after = os.times()
        print(f"drift_sweep_failures = {failures}")
        print(f"cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.1f}")
        return 0

    folder = spice.run_folder("logic").resolve()
    before = os.times()
    wall = time.time()
    try:
        result, drifts = run_testbench(folder)
        smoke = run_smoke(folder, build_cosim(folder))
    except (BenchError, spice.SimulationError, logic_bench.LogicBenchError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    after = os.times()

    for name in result["failed"] + [name for run in drifts.values() for name in run["failed"]]:
        print(f"# failed: {name}")
    for name in result["missed"] + [name for run in drifts.values() for name in run["missed"]]:
        print(f"# known miss: {name}")
    for name in smoke:
        print(f"# cosim smoke failed: {name}")
    for name, found, bound in result["detections"]:
        print(f"# detected: {name} in {found:.1f} ns, bound {bound:.0f} ns")
    print("devices = 0")
    for case in result["off_cases"]:
        print(f"# off frequency: {case['name']} {case['ending'] or 'unresolved'} after {case['time_ns']:.1f} ns, "
              f"largest error {case['error_pct']:.2f}%")
    for name, run in sorted(drifts.items()):
        print(f"# {name}: lock {run['lock_ns']:.0f} ns, {run['band_steps']} band steps, largest step "
              f"{run['step_error_pct']:.2f}%, output within {run['error_pct']:.2f}%, band step {run['step_learned']} "
              f"codes against the DCO's {run['step_dco']:.1f}")
    for name, value in logic_bench.figures(result, smoke, drifts).items():
        print(logic_bench.figure_line(name, value))
    print(f"cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
