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

SUMMARY_KEYS = ("logic.failures", "logic.known_misses", "logic.reset_unknowns", "logic.band_distance_max",
                "logic.sim_ns")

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

    return dict(
        failures=int(summary["logic.failures"]),
        known_misses=int(summary["logic.known_misses"]),
        reset_unknowns=int(summary["logic.reset_unknowns"]),
        band_distance_max=int(summary["logic.band_distance_max"]),
        sim_ns=summary["logic.sim_ns"],
        checks=len(checks),
        failed=failed,
        missed=missed,
        lock_ns=lock_ns,
        detections=detections,
    )


def figures(result, smoke):
    """Bench figures from a parsed testbench log and the failed smoke rules.

    Failures of the cosim smoke run count in the bench's failures.
    """
    if smoke is None:
        raise LogicBenchError("no cosim smoke result")
    return dict(
        failures=result["failures"] + len(smoke),
        reset_unknowns=result["reset_unknowns"],
        checks=result["checks"],
        known_misses=result["known_misses"],
        band_distance_max=result["band_distance_max"],
        lock_ns_max=max(result["lock_ns"]),
        detect_cases=len(result["detections"]),
        detect_missed=sum(1 for _, found, bound in result["detections"] if found < 0 or found > bound),
        detect_share_max_pct=detection_share_max(result["detections"]),
        cosim_failures=len(smoke),
        sim_ns=result["sim_ns"],
    )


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
