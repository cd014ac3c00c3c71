#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/crossings.py    block benches at the corner crossings
# ------------------------------------------------------------------------------
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import picks  # noqa: E402
from bbpll.rst import simple_table  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff/bbpll.limits.toml"
FOLDER  = ROOT / "build/run/crossings"
RESULTS = FOLDER / "results.json"
REPORT  = ROOT / "doc/crossings.rst"
BENCHES = ("dco", "divider", "bbpd", "outbuf", "tdc")
MINUTES = 30

CROSSINGS = {
    "ss_cold":         dict(process="ss", vdd=0.665, temp=0,   rscale=1.15, cscale=1.15, wire=1,
                            about="slow and cold"),
    "ff_hot_low":      dict(process="ff", vdd=0.665, temp=110, rscale=0.85, cscale=0.85, wire=1,
                            about="fast and hot at low supply"),
    "ss_hot_rc_low":   dict(process="ss", vdd=0.665, temp=110, rscale=0.85, cscale=0.85, wire=1,
                            about="slow transistors, fast passives"),
    "ff_cold_rc_high": dict(process="ff", vdd=0.735, temp=0,   rscale=1.15, cscale=1.15, wire=1,
                            about="fast transistors, slow passives"),
}

# The monitor bench runs at the fast and hot crossing alone, where the lap
# counter leaks most and the rings run fastest against the front end.
MONITOR_CROSSINGS = {
    "ff_hot":          dict(process="ff", vdd=0.735, temp=110, rscale=0.85, cscale=0.85, wire=1,
                            about="fast and hot at high supply"),
}
MONITOR_FIGURES = ("inl_lsb", "calibrated", "seeds", "lsb_max_ps", "hold_ns", "hold_margin", "cpu_s")

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def _table(header, lines):
    return "\n".join(simple_table(header, lines))


def _stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# ==============================================================================
# Limit rows
# ==============================================================================

def rows(bench, limits=LIMITS):
    """Binding rows of the locked limits that judge a bench at plain corners."""
    table = tomllib.loads(Path(limits).read_text())
    found = []
    for row in table.get("spec", []):
        owner, _, figure = row.get("figure", "").partition(".")
        if owner != bench or row.get("stretch") or "at" in row or "corners" in row:
            continue
        found.append(dict(name=row["name"], figure=figure, unit=row.get("unit", ""),
                          **{key: row[key] for key in ("min", "max") if key in row}))
    return found


# ==============================================================================
# Runs
# ==============================================================================

def environment(name):
    values = {**CROSSINGS, **MONITOR_CROSSINGS}[name]
    env = dict(os.environ, SIGNOFF_CORNER=name)
    for key in ("process", "vdd", "temp", "rscale", "cscale", "wire"):
        env[f"SIGNOFF_{key.upper()}"] = str(values[key])
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env.pop(key, None)
    return env


def run_one(bench, name):
    folder = FOLDER / f"{bench}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(name)
    env["SIGNOFF_DIR"] = str(folder)
    started = time.time()
    try:
        # The monitor bench runs its seeds one at a time here, so that it takes
        # one core like the other benches.
        extra = ["--jobs", "1"] if bench == "monitor" else []
        done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")] + extra, cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=MINUTES * 60)
        status, stdout, stderr = done.returncode, done.stdout, done.stderr
    except subprocess.TimeoutExpired as expired:
        status, stdout, stderr = -1, expired.stdout or "", f"bench ran past {MINUTES} minutes"
        stdout = stdout.decode() if isinstance(stdout, bytes) else stdout
    (folder / "bench.out").write_text(stdout)
    (folder / "bench.err").write_text(stderr)
    figures = {key: float(value) for key, value in _FIGURE.findall(stdout)}
    message = " ".join(stderr.strip().split("\n")[-1:]) if status else ""
    return dict(bench=bench, crossing=name, status=status, figures=figures, message=message,
                wall_s=round(time.time() - started, 1), ended=_stamp())


def judge(result, limits=LIMITS):
    """Each binding row of the bench against the figure that it printed."""
    verdicts = []
    for row in rows(result["bench"], limits):
        value = result["figures"].get(row["figure"])
        if result["status"] != 0 or value is None:
            verdicts.append(dict(row=row["name"], value=value, met=False))
            continue
        verdicts.append(dict(row=row["name"], value=value, met=picks.meets(value, row)))
    return verdicts


# ==============================================================================
# Report
# ==============================================================================

def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def _number(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


EXTRA = {"dco": ("fine_step_pct_max", "track_step_pct_max", "power_mw"), "divider": ("top_ghz", "retimer_margin_pct"),
         "bbpd": ("decision_ps", "late_settle_ps", "late_move_ps"), "outbuf": ("power_mw",), "tdc": ("lsb_rings_ps", "period_a_ps")}


def report(record, limits=LIMITS):
    names = list(CROSSINGS)
    results = {(item["bench"], item["crossing"]): item for item in record["results"]}
    lines, misses = [], []
    for bench in BENCHES:
        for row in rows(bench, limits):
            cells, judged = [], []
            for name in names:
                item = results.get((bench, name))
                if item is None:
                    cells.append("not run")
                    continue
                verdict = next(v for v in judge(item, limits) if v["row"] == row["name"])
                if item["status"] != 0:
                    cells.append(f"exit {item['status']}")
                else:
                    cells.append(_number(verdict["value"]) + ("" if verdict["met"] else " (miss)"))
                    if verdict["value"] is not None:
                        judged.append(verdict["value"])
                if not verdict["met"]:
                    misses.append((bench, name, row["name"], verdict["value"], item["message"]))
            kind = "min" if "min" in row else "max"
            worst = _number(picks.worst(judged, kind)) if judged else "none"
            lines.append([row["name"], row["unit"] or "", _limit(row)] + cells + [worst])
        for figure in EXTRA.get(bench, ()):
            cells = []
            for name in names:
                item = results.get((bench, name))
                if item is None or item["status"] != 0:
                    cells.append("not run" if item is None else f"exit {item['status']}")
                else:
                    cells.append(_number(item["figures"].get(figure)))
            lines.append([f"{bench}.{figure}", "", "no row"] + cells + [""])
    figures = _table(["Row or figure", "Unit", "Limit"] + names + ["Worst"], lines)

    runs = []
    for bench in BENCHES + ("monitor",):
        for name in (list(MONITOR_CROSSINGS) if bench == "monitor" else names):
            item = results.get((bench, name))
            if item is None:
                continue
            figures_of = item["figures"]
            runs.append([bench, name, item["status"], _number(figures_of.get("devices")),
                         _number(figures_of.get("sim_ns")), _number(figures_of.get("cpu_s"))])
    status = _table(["Bench", "Crossing", "Exit", "Devices", "sim_ns", "cpu_s"], runs)

    sweep_lines = [[sweep["started"], sweep["finished"] or "not finished",
                    ", ".join(sorted({job.split("_", 1)[0] for job in sweep["jobs"]}))]
                   for sweep in record.get("sweeps", [])]
    sweeps = _table(["Started", "Finished", "Benches"], sweep_lines) if sweep_lines else "No sweep is recorded."

    crossing_lines = [[name, values["process"], f"{values['vdd']:g}", f"{values['temp']:g}",
                       f"{values['rscale']:g}", f"{values['cscale']:g}", f"{values['wire']:g}"]
                      for name, values in CROSSINGS.items()]
    crossings = _table(["Crossing", "Process", "vdd V", "Temp C", "rscale", "cscale", "wire"], crossing_lines)

    monitor_lines = []
    for name in MONITOR_CROSSINGS:
        item = results.get(("monitor", name))
        if item is None:
            monitor_lines.append([name, "not run"] + [""] * len(MONITOR_FIGURES))
            continue
        monitor_lines.append([name, item["status"]] + [_number(item["figures"].get(figure))
                                                        for figure in MONITOR_FIGURES])
    monitor = _table(["Crossing", "Exit"] + list(MONITOR_FIGURES), monitor_lines)

    failed = [item for item in record["results"] if item["status"] != 0]
    notes = []
    for item in failed:
        notes.append(f"* {item['bench']} at {item['crossing']} exited with {item['status']}: "
                     f"{item['message'] or 'no message'}")
    miss_lines = [f"* {row} at {name}: {_number(value)}" for bench, name, row, value, _ in misses
                  if results[(bench, name)]["status"] == 0]
    summary = []
    if not failed and not misses:
        summary.append("Every bench ran to the end and every binding row was met at every crossing.")
    if failed:
        summary.append("The runs below exited non-zero, so none of their rows counts as met.\n\n" + "\n".join(notes))
    if miss_lines:
        summary.append("The rows below were missed with the figure shown.\n\n" + "\n".join(miss_lines))

    title = "Corner crossings"
    text = f""".. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the corner crossings
.. ------------------------------------------------------------------------------

{"=" * len(title)}
{title}
{"=" * len(title)}

This file is generated by ``benches/crossings.py`` (``make crossings``) from
the runs listed in section 3. The figures come from the schematic
(transistors with estimated wire loads). No layout exists. The crossings are
run outside CI.

1. Crossings
============

The shortest bench of each block (dco, divider, bbpd, outbuf and tdc) was run
once at each combination below, which the specification's ranges of process,
supply, temperature and passive spread allow beyond the three locked corners.

{crossings}

2. Results
==========

Each figure is judged against the binding row of the locked limits that its
bench prints (stretch rows and rows tied to doubled wire loads or to the
typical corner are left out). A row marked (miss) was not met, and a bench
that exited non-zero meets none of its rows. The last column holds the worst
figure over the crossings against the row's limit. The figures without a row
are printed for reference and are not judged. The detector bench has no
binding row at single wire loads. It exits non-zero when late is not at a
rail by its settle limit (1965 ps, half of what the reference period leaves
after the setup of the logic's flops), so its exit status is that check.

{figures}

{chr(10).join(chr(10) + part for part in summary).strip()}

The monitor bench (three mismatch seeds, each trimmed by the logic's own
search, and the lap counter's hold) was run at the crossing below, with the
figures that it printed. Its inl_lsb is judged above only where it was run.
A seed that fails its calibration makes the bench exit non-zero.

{monitor}

3. Runs
=======

The runs were made in the sweeps below. A later sweep of a bench replaces
its earlier results.

{sweeps}

The cost of each run is given below, from the bench's own figures.

{status}
"""
    return text


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="run the block benches at the corner crossings")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--bench", action="append", choices=BENCHES + ("monitor",))
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS) + list(MONITOR_CROSSINGS))
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the last results")
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)

    if arguments.report_only:
        record = json.loads(RESULTS.read_text())
    else:
        jobs = [(bench, name) for name in (arguments.crossing or CROSSINGS) if name in CROSSINGS
                for bench in (arguments.bench or BENCHES) if bench in BENCHES]
        if not arguments.bench or "monitor" in arguments.bench:
            jobs += [("monitor", name) for name in (arguments.crossing or MONITOR_CROSSINGS)
                     if name in MONITOR_CROSSINGS]
        # The slowest benches go first, so the two workers finish together.
        order = {"monitor": -1, "divider": 0, "tdc": 1, "dco": 2, "outbuf": 3, "bbpd": 4}
        jobs.sort(key=lambda job: order[job[0]])
        previous = json.loads(RESULTS.read_text()) if RESULTS.is_file() else dict(results=[], sweeps=[])
        record = dict(results=[item for item in previous["results"]
                               if (item["bench"], item["crossing"]) not in set(jobs)],
                      sweeps=previous.get("sweeps", []))
        sweep = dict(started=_stamp(), finished=None, jobs=[f"{bench}_{name}" for bench, name in jobs])
        record["sweeps"].append(sweep)
        lock = threading.Lock()

        # Results are saved after every run, so a stopped sweep keeps what it made.
        def work(job):
            item = run_one(*job)
            with lock:
                record["results"].append(item)
                sweep["finished"] = item["ended"]
                RESULTS.write_text(json.dumps(record, indent=1) + "\n")
                state = "ok" if item["status"] == 0 else f"exit {item['status']}: {item['message']}"
                print(f"{item['bench']:8s} {item['crossing']:16s} {state}", flush=True)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(work, jobs))
    REPORT.write_text(report(record))
    print(f"report written to {REPORT.relative_to(ROOT)}")
    failed = [item for item in record["results"] if item["status"] != 0]
    missed = [v for item in record["results"] for v in judge(item) if not v["met"]]
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
