# ------------------------------------------------------------------------------
# bbpll/logic_bench.py    logic testbench log and cosim smoke checks
# ------------------------------------------------------------------------------
import re

from .rst import simple_table


class LogicBenchError(ValueError):
    pass


_SUMMARY = re.compile(r"^(logic\.\w+) = (-?\d+(?:\.\d+)?)\s*$", re.M)
_CHECK = re.compile(r"^(pass|FAIL)  (.+?)\s*$", re.M)
_PLACE = re.compile(r"\s+at -?[0-9.]+ ns$")
_KNOWN = " [known miss]"
_LOCK = re.compile(r"^pass  .*lock within 3 us \((\d+) ns\)", re.M)
_SUMMARY_LIKE = re.compile(r"^logic\.", re.M)
_DETECT = re.compile(r"^detect (.+?)\s+(-?\d+(?:\.\d+)?) ns, bound (\d+(?:\.\d+)?) ns\s*$", re.M)
_DETECT_LIKE = re.compile(r"^detect ", re.M)
_OFF_CASE = re.compile(r"^offfreq case (dco|ref) (-?\d+(?:\.\d+)?) (\d+)\s*$")
_OFF_POINT = re.compile(r"^offfreq (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?) ([01])\s*$")
_OFF_END = re.compile(r"^offfreq end\s*$")
_DRIFT_LOCK = re.compile(r"^(?:pass|FAIL)  .*: cold start locks within 3 us, output gated until lock \((-?\d+) ns\)", re.M)

SUMMARY_KEYS = ("logic.failures", "logic.known_misses", "logic.reset_unknowns", "logic.band_distance_max",
                "logic.preset_drift_phase_ps", "logic.sim_ns")

# Drift in lock after a cold start: one run a corner of dco_table.svh and N,
# at DRIFT_MODULI in the bench and at every N of SWEEP_MODULI in make drift-sweep
DRIFT_CORNERS = ("tt", "ss_hot", "ff_cold")
DRIFT_MODULI = (13, 26)
SWEEP_MODULI = range(13, 27)
DRIFT_KEYS = ("logic.failures", "logic.known_misses", "logic.sim_ns", "logic.drift_error_pct",
              "logic.drift_step_error_pct", "logic.drift_band_steps", "logic.drift_step_learned",
              "logic.drift_step_dco")

# Off-frequency cases: DCO steps in % either way and reference ratios, at each N
OFF_STEPS_PCT = (0.5, 1.0, 1.5, 2.0, 4.0, 8.0)
OFF_RATIOS    = (0.8, 1.25)
OFF_MODULI    = (13, 20, 26)
OFF_BACK_PCT  = 0.1    # output back on frequency: mean error over the window within this
OFF_WINDOW    = 16     # reference cycles

# Smoke deck measures and the rule each must meet
SMOKE_RULES = {
    "word_start": ("preset fine and tracking codes taken", lambda v: v["word_start"] == 4 * 128 + 8),
    "word_up":    ("code word rises while late",       lambda v: v["word_up"] > v["word_start"]),
    "word_down":  ("code word falls while early",      lambda v: v["word_down"] < v["word_up"]),
    "word_again": ("code word rises again",            lambda v: v["word_again"] > v["word_down"]),
    "band_end":   ("preset band held",                 lambda v: v["band_end"] == 16),
    "divp_end":   ("div_p for N = 20",                 lambda v: v["divp_end"] == 4),
    "divext_end": ("div_ext clear for N = 20",         lambda v: v["divext_end"] == 0),
    "out_en_end": ("output enabled",                   lambda v: v["out_en_end"] == 1),
    "lock_end":   ("lock held",                        lambda v: v["lock_end"] == 1),
    "lol_end":    ("no loss of lock",                  lambda v: v["lol_end"] == 0),
}


def summary_lines(text, keys):
    """The logic.* figures of a testbench log; each key must be there once."""
    summary = {}
    for name, value in _SUMMARY.findall(text):
        if name in summary:
            raise LogicBenchError(f"testbench log repeats {name}")
        summary[name] = float(value)
    garbled = len(_SUMMARY_LIKE.findall(text)) - sum(1 for _ in _SUMMARY.finditer(text))
    if garbled:
        raise LogicBenchError(f"testbench log has {garbled} summary line(s) that do not parse")
    missing = [key for key in keys if key not in summary]
    if missing:
        raise LogicBenchError(f"testbench log has no {', '.join(missing)} line")
    return summary


def check_lines(text, summary):
    """(checks, failed, missed) of a testbench log, counted against its summary.

    A FAIL line that ends in "[known miss]" is a listed miss: it is counted
    in logic.known_misses and not in logic.failures.
    """
    checks = [(verdict, _PLACE.sub("", name)) for verdict, name in _CHECK.findall(text)]
    if not checks:
        raise LogicBenchError("testbench log has no check lines")
    failed = [name for verdict, name in checks if verdict == "FAIL" and not name.endswith(_KNOWN)]
    missed = [name[:-len(_KNOWN)] for verdict, name in checks if verdict == "FAIL" and name.endswith(_KNOWN)]
    if len(failed) != summary["logic.failures"]:
        raise LogicBenchError(f"{len(failed)} FAIL lines but logic.failures = {summary['logic.failures']:g}")
    if len(missed) != summary["logic.known_misses"]:
        raise LogicBenchError(f"{len(missed)} known-miss lines but logic.known_misses = "
                              f"{summary['logic.known_misses']:g}")
    return checks, failed, missed


def parse_testbench(text):
    """Figures of one Icarus run of logic/tb/bbpll_ctrl_tb.sv."""
    summary = summary_lines(text, SUMMARY_KEYS)
    checks, failed, missed = check_lines(text, summary)
    lock_ns = [float(value) for value in _LOCK.findall(text)]
    if not lock_ns:
        raise LogicBenchError("testbench log has no lock time")

    # Detection times of the supervision cases, -1 when nothing was detected
    detections = [(name, float(found), float(bound)) for name, found, bound in _DETECT.findall(text)]
    if len(detections) != len(_DETECT_LIKE.findall(text)):
        raise LogicBenchError("testbench log has a detection line that does not parse")
    if not detections:
        raise LogicBenchError("testbench log has no detection time")

    off_cases = off_frequency_cases(text)
    missing = sorted(set(expected_off_cases()) - {case["name"] for case in off_cases})
    if missing:
        raise LogicBenchError(f"testbench log has no off-frequency record of {', '.join(missing)}")

    return dict(
        failures=int(summary["logic.failures"]),
        known_misses=int(summary["logic.known_misses"]),
        reset_unknowns=int(summary["logic.reset_unknowns"]),
        band_distance_max=int(summary["logic.band_distance_max"]),
        preset_drift_phase_ps=summary["logic.preset_drift_phase_ps"],
        sim_ns=summary["logic.sim_ns"],
        checks=len(checks),
        failed=failed,
        missed=missed,
        lock_ns=lock_ns,
        detections=detections,
        off_cases=off_cases,
    )


def drift_case_name(corner_name, modulus):
    """Name of a drift run, in the bench (DRIFT_MODULI) and in the sweep (SWEEP_MODULI)."""
    if corner_name not in DRIFT_CORNERS or modulus not in SWEEP_MODULI:
        raise LogicBenchError(f"no drift case at {corner_name} N = {modulus}")
    return f"drift_{corner_name}_n{modulus}"


def parse_drift(text):
    """Figures of one drift run of the testbench (+drift_corner, +drift_n)."""
    summary = summary_lines(text, DRIFT_KEYS)
    checks, failed, missed = check_lines(text, summary)
    lock_ns = [float(value) for value in _DRIFT_LOCK.findall(text)]
    if len(lock_ns) != 1:
        raise LogicBenchError(f"drift log has {len(lock_ns)} cold-start lines, not one")
    return dict(
        failures=int(summary["logic.failures"]),
        known_misses=int(summary["logic.known_misses"]),
        checks=len(checks),
        failed=failed,
        missed=missed,
        lock_ns=lock_ns[0],
        error_pct=summary["logic.drift_error_pct"],
        step_error_pct=summary["logic.drift_step_error_pct"],
        band_steps=int(summary["logic.drift_band_steps"]),
        step_learned=int(summary["logic.drift_step_learned"]),
        step_dco=summary["logic.drift_step_dco"],
        sim_ns=summary["logic.sim_ns"],
    )


def figures(result, smoke, drifts):
    """Bench figures from a parsed testbench log, the failed smoke rules and the drift runs.

    Failures of the cosim smoke run, of every drift run and off-frequency
    records that end neither gated nor back on frequency count in the
    bench's failures. drifts maps each drift case name to its parsed run.
    """
    if smoke is None:
        raise LogicBenchError("no cosim smoke result")
    expected = {drift_case_name(corner, n) for corner in DRIFT_CORNERS for n in DRIFT_MODULI}
    if set(drifts) != expected:
        raise LogicBenchError(f"drift runs missing: {', '.join(sorted(expected - set(drifts))) or 'none'}; "
                              f"unexpected: {', '.join(sorted(set(drifts) - expected)) or 'none'}")
    unresolved = sum(1 for case in result["off_cases"] if case["ending"] is None)
    values = dict(
        failures=result["failures"] + len(smoke) + unresolved + sum(run["failures"] for run in drifts.values()),
        reset_unknowns=result["reset_unknowns"],
        checks=result["checks"],
        known_misses=result["known_misses"],
        band_distance_max=result["band_distance_max"],
        lock_ns_max=max(result["lock_ns"]),
        detect_cases=len(result["detections"]),
        detect_missed=sum(1 for _, found, bound in result["detections"] if found < 0 or found > bound),
        detect_share_max_pct=detection_share_max(result["detections"]),
        cosim_failures=len(smoke),
        preset_drift_phase_ps=result["preset_drift_phase_ps"],
        off_cases=len(result["off_cases"]),
        off_unresolved=unresolved,
        off_time_ns_max=max(case["time_ns"] for case in result["off_cases"]),
        off_error_pct_max=max(case["error_pct"] for case in result["off_cases"]),
        sim_ns=result["sim_ns"],
    )
    for case in result["off_cases"]:
        values[f"off_{case['name']}_ns"] = case["time_ns"]
        values[f"off_{case['name']}_pct"] = case["error_pct"]
    values["known_misses"] += sum(run["known_misses"] for run in drifts.values())
    values["checks"] += sum(run["checks"] for run in drifts.values())
    values["drift_error_pct_max"] = max(run["error_pct"] for run in drifts.values())
    values["drift_step_error_pct_max"] = max(run["step_error_pct"] for run in drifts.values())
    values["drift_lock_ns_max"] = max(run["lock_ns"] for run in drifts.values())
    for name, run in sorted(drifts.items()):
        values[f"{name}_error_pct"] = run["error_pct"]
        values[f"{name}_step_error_pct"] = run["step_error_pct"]
        values[f"{name}_band_steps"] = run["band_steps"]
        values[f"{name}_step_learned"] = run["step_learned"]
    return values


def figure_line(name, value):
    """name = value: off-frequency and drift errors to 0.01%, times and phase errors to 0.1, the rest whole."""
    if name.startswith(("off_", "drift_")) and name.endswith(("_pct", "_pct_max")):
        return f"{name} = {value:.2f}"
    if (name.startswith("off_") and name.endswith(("_ns", "_ns_max"))) or name.endswith("_ps"):
        return f"{name} = {value:.1f}"
    return f"{name} = {value:.0f}"


def detection_share_max(detections):
    """Largest detection time as a percentage of its bound, over the cases detected."""
    shares = [100.0 * found / bound for _, found, bound in detections if found >= 0 and bound > 0]
    if not shares:
        raise LogicBenchError("no supervision case was detected")
    return max(shares)


def smoke_failures(values):
    """Names of the smoke-deck rules that fail; a missing measure raises."""
    missing = [name for name in SMOKE_RULES if name not in values]
    if missing:
        raise LogicBenchError(f"smoke deck measures missing: {', '.join(missing)}")
    return [text for name, (text, rule) in SMOKE_RULES.items() if not rule(values)]


# ==============================================================================
# Output off frequency after a loss of lock
# ==============================================================================

def off_case_name(kind, size, modulus):
    """Figure name of one case: dco_up_0p5pct_n13 for +0.5%, ref_x1p25_n20 for 1.25 times."""
    def number(value):
        return f"{value:g}".replace(".", "p")
    if kind == "dco":
        if size == 0:
            raise LogicBenchError("a DCO step of 0%")
        return f"dco_{'up' if size > 0 else 'down'}_{number(abs(size))}pct_n{modulus}"
    if kind == "ref":
        if size <= 0:
            raise LogicBenchError(f"a reference ratio of {size:g}")
        return f"ref_x{number(size)}_n{modulus}"
    raise LogicBenchError(f"unknown disturbance {kind!r}")


def expected_off_cases():
    names = []
    for modulus in OFF_MODULI:
        for step in OFF_STEPS_PCT:
            names += [off_case_name("dco", step, modulus), off_case_name("dco", -step, modulus)]
        names += [off_case_name("ref", ratio, modulus) for ratio in OFF_RATIOS]
    return names


def off_frequency(points, window=OFF_WINDOW, band_pct=OFF_BACK_PCT):
    """Time until out_en falls or the output is back on frequency, and the largest error while it runs.

    points are (ns from the disturbance, error in %, out_en), one a reference
    cycle. The output is back at the last point of the first window of points
    whose mean error lies within band_pct. The error is the largest magnitude
    at a point with out_en high, up to the end. ending is "gated", "back" or
    None when the record ends first.
    """
    if not points:
        raise LogicBenchError("empty off-frequency record")
    times = [time for time, _, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LogicBenchError("off-frequency record out of time order")
    largest = 0.0
    for index, (time, error, enabled) in enumerate(points):
        if not enabled:
            return dict(time_ns=time, error_pct=largest, ending="gated")
        largest = max(largest, abs(error))
        if index + 1 >= window:
            mean = sum(error for _, error, _ in points[index + 1 - window:index + 1]) / window
            if abs(mean) <= band_pct:
                return dict(time_ns=time, error_pct=largest, ending="back")
    return dict(time_ns=points[-1][0], error_pct=largest, ending=None)


def off_frequency_cases(text):
    """Off-frequency records of the testbench log, measured.

    Every line that starts with "offfreq" must be a case header, a point or
    the end of a case.
    """
    cases, case = [], None
    for line in text.splitlines():
        if not line.startswith("offfreq"):
            continue
        header, point = _OFF_CASE.match(line), _OFF_POINT.match(line)
        if header:
            if case is not None:
                raise LogicBenchError(f"off-frequency record {case['name']} has no end")
            kind, size, modulus = header.group(1), float(header.group(2)), int(header.group(3))
            case = dict(name=off_case_name(kind, size, modulus), kind=kind, size=size, modulus=modulus, points=[])
        elif _OFF_END.match(line):
            if case is None:
                raise LogicBenchError("off-frequency end without a case")
            cases.append(case)
            case = None
        elif point and case is not None:
            case["points"].append((float(point.group(1)), float(point.group(2)), point.group(3) == "1"))
        else:
            raise LogicBenchError(f"off-frequency line does not parse: {line.strip()!r}")
    if case is not None:
        raise LogicBenchError(f"off-frequency record {case['name']} has no end")
    if not cases:
        raise LogicBenchError("testbench log has no off-frequency record")
    names = [case["name"] for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LogicBenchError(f"off-frequency record repeated: {', '.join(repeated)}")
    return [dict(name=case["name"], kind=case["kind"], size=case["size"], modulus=case["modulus"],
                 **off_frequency(case["points"])) for case in cases]


# ==============================================================================
# Drift at every N (make drift-sweep)
# ==============================================================================

def drift_report(runs, commit):
    """doc/drift_sweep.rst from the drift runs of every corner and N.

    runs maps (corner name, N) to a parsed drift run; every corner of
    DRIFT_CORNERS and every N of SWEEP_MODULI must be there.
    """
    missing = [(corner, n) for corner in DRIFT_CORNERS for n in SWEEP_MODULI if (corner, n) not in runs]
    if missing:
        raise LogicBenchError(f"drift sweep has no run at {', '.join(f'{c} N={n}' for c, n in missing)}")
    title = "Drift in lock over N"
    text = [
        ".. ----------------------------------------------------------------------------",
        ".. drift_sweep.rst    drift in lock after a cold start at N = 13 to 26",
        ".. ----------------------------------------------------------------------------",
        ".. Generated by ``python3 benches/logic.py --drift-sweep`` (make drift-sweep) on",
        f".. commit {commit}. Do not edit by hand.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        "1. Runs", "========", "",
        "Each run is the logic bench's drift case (RTL in Icarus with the behavioural DCO of",
        "the transistor tuning at the corner): a cold start, 400 cycles in lock, then the DCO",
        "ramped 9.6% faster and back and 9.6% slower and back, 25000 reference cycles each way.",
        "The largest band step is the frequency error that a band step in lock left, and the",
        "output figure is the largest frequency error while out_en was high. The learned band",
        "step is SEQ.band_step against the DCO's own step from code 128 of band 16 to band 17.",
        "",
    ]
    for number, corner in enumerate(DRIFT_CORNERS, start=2):
        rows = [(n, runs[(corner, n)]) for n in SWEEP_MODULI]
        failing = [(n, run) for n, run in rows if run["failures"]]
        heading = f"{number}. {corner}"
        worst = max(rows, key=lambda item: item[1]["step_error_pct"])
        text += [heading, "=" * len(heading), "",
                 f"The runs at {corner} are listed below. The largest band step error is "
                 f"{worst[1]['step_error_pct']:.2f}% at N = {worst[0]}.", ""]
        body = [[str(n), f"{run['lock_ns']:.0f}", str(run["band_steps"]), f"{run['step_error_pct']:.2f}",
                 f"{run['error_pct']:.2f}", f"{run['step_learned']} / {run['step_dco']:.1f}", str(run["failures"])]
                for n, run in rows]
        text += simple_table(["N", "lock (ns)", "band steps", "largest step (%)", "output (%)",
                              "band step (codes)", "failures"], body) + [""]
        if failing:
            text += ["The failed checks are listed below.", ""]
            text += [f"- N = {n}: {name}." for n, run in failing for name in run["failed"]]
            text.append("")
        else:
            text += [f"Every run at {corner} passed its checks.", ""]
    return "\n".join(text)
