# ------------------------------------------------------------------------------
# bbpll/logic_bench.py    logic testbench log and cosim smoke checks
# ------------------------------------------------------------------------------
import re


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

SUMMARY_KEYS = ("logic.failures", "logic.known_misses", "logic.reset_unknowns", "logic.band_distance_max",
                "logic.preset_drift_phase_ps", "logic.sim_ns")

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


def parse_testbench(text):
    """Figures of one Icarus run of logic/tb/bbpll_ctrl_tb.sv.

    A FAIL line that ends in "[known miss]" is a listed miss: it is counted
    in logic.known_misses and not in logic.failures.
    """
    summary = {}
    for name, value in _SUMMARY.findall(text):
        if name in summary:
            raise LogicBenchError(f"testbench log repeats {name}")
        summary[name] = float(value)
    garbled = len(_SUMMARY_LIKE.findall(text)) - sum(1 for _ in _SUMMARY.finditer(text))
    if garbled:
        raise LogicBenchError(f"testbench log has {garbled} summary line(s) that do not parse")
    missing = [key for key in SUMMARY_KEYS if key not in summary]
    if missing:
        raise LogicBenchError(f"testbench log has no {', '.join(missing)} line")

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


def figures(result, smoke):
    """Bench figures from a parsed testbench log and the failed smoke rules.

    Failures of the cosim smoke run and off-frequency records that end
    neither gated nor back on frequency count in the bench's failures.
    """
    if smoke is None:
        raise LogicBenchError("no cosim smoke result")
    unresolved = sum(1 for case in result["off_cases"] if case["ending"] is None)
    values = dict(
        failures=result["failures"] + len(smoke) + unresolved,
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
    return values


def figure_line(name, value):
    """name = value: off-frequency errors to 0.01%, their times and phase errors to 0.1, the rest whole."""
    if name.startswith("off_") and name.endswith(("_pct", "_pct_max")):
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
