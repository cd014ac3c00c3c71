#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/flow.py    ORFS flow of the logic, routing and timing figures
# ------------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import flow, spice  # noqa: E402

RUN_SCRIPT = ROOT / "flow/run.sh"
WORK = ROOT / "build/flow"
MINUTES = 120


class BenchError(RuntimeError):
    pass


def run_stage(target, log_path, deadline):
    command = [str(RUN_SCRIPT)] + ([target] if target else [])
    environment = dict(os.environ, FLOW_WORK=str(WORK))
    try:
        with open(log_path, "a") as log:
            done = subprocess.run(command, cwd=ROOT, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=max(deadline - time.time(), 1))
    except subprocess.TimeoutExpired:
        raise BenchError(f"flow ran past {MINUTES} minutes (log {log_path})") from None
    except OSError as error:
        raise BenchError(f"flow: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"flow exit {done.returncode} (log {log_path})")


def run_flow(folder):
    """Figures of the flow, which stops after floorplan if an endpoint is unconstrained."""
    # Make would take an earlier run's stages as up to date, so the work
    # folder is emptied and every stage runs again.
    shutil.rmtree(WORK, ignore_errors=True)
    log_path = folder / "flow.log"
    log_path.unlink(missing_ok=True)
    deadline = time.time() + MINUTES * 60

    # Floorplan and its timing check
    run_stage("floorplan", log_path, deadline)
    early = flow.floorplan_figures(WORK)
    if early["unconstrained_endpoints"] > 0:
        return early

    # Rest of the flow
    run_stage(None, log_path, deadline)
    return flow.figures(WORK)


def main():
    parser = argparse.ArgumentParser(description="ORFS flow of bbpll_ctrl on asap7 (no corners)")
    parser.add_argument("--corner", help="accepted for a uniform command line; the flow times its own corners")
    parser.parse_args()

    folder = spice.run_folder("flow").resolve()
    wall = time.time()
    try:
        result = run_flow(folder)
    except (BenchError, flow.FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    used = os.times()

    for name, value in result.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.2f}")
    print("sim_ns = 0")
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
