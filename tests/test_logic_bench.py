# ------------------------------------------------------------------------------
# tests/test_logic_bench.py    logic testbench log and smoke-deck checks
# ------------------------------------------------------------------------------
import pytest

from bbpll import logic_bench

LOG = """\
pass  reset: no unknown output, flags and state included
pass  cold start N=13: lock within 3 us (2342 ns)
FAIL  DIVN 12: err set                                     at 48006.0 ns
info  N=13 band search 3, locked in band 3 fine 116, right band 3
pass  cold start N=26: lock within 3 us (2590 ns)
FAIL  cold start N=20: lock within 3 us (-1 ns)            at 9120.0 ns
FAIL  trim search at ss_hot: step 3.36 ps at most 2.5 ps [known miss]
pass  hold_acq cleared: tracking gear [known miss, passed]
detect DCO step +1%                              264.0 ns, bound 512 ns
detect reference stopped                          78.0 ns, bound 100 ns
detect DIVN 20 to 26 while locked                  0.0 ns, bound 0 ns
logic.failures = 2
logic.known_misses = 1
logic.reset_unknowns = 3
logic.band_distance_max = 1
logic.sim_ns = 344146
"""

GOOD_SMOKE = dict(word_start=520, word_up=523, word_down=519, word_again=523, band_end=16,
                  divp_end=4, divext_end=0, out_en_end=1, lock_end=1, lol_end=0)


# ==============================================================================
# Testbench log
# ==============================================================================

def test_known_log():
    result = logic_bench.parse_testbench(LOG)
    assert result["failures"] == 2
    assert result["known_misses"] == 1
    assert result["reset_unknowns"] == 3
    assert result["band_distance_max"] == 1
    assert result["checks"] == 7
    assert result["sim_ns"] == 344146
    assert result["failed"] == ["DIVN 12: err set", "cold start N=20: lock within 3 us (-1 ns)"]


def test_known_misses_are_listed_apart_from_failures():
    result = logic_bench.parse_testbench(LOG)
    assert result["missed"] == ["trim search at ss_hot: step 3.36 ps at most 2.5 ps"]
    assert not any("known miss" in name for name in result["failed"])


def test_known_miss_count_must_agree():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("logic.known_misses = 1", "logic.known_misses = 0"))


def test_known_miss_counted_as_failure_is_caught():
    # A miss printed without its tag is a failure, so the failure count disagrees
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace(" [known miss]\n", "\n"))


def test_lock_times_skip_failed_locks():
    assert logic_bench.parse_testbench(LOG)["lock_ns"] == [2342.0, 2590.0]


def test_worst_lock_time_in_either_order():
    swapped = LOG.replace("2342", "TMP").replace("2590", "2342").replace("TMP", "2590")
    assert max(logic_bench.parse_testbench(LOG)["lock_ns"]) == 2590.0
    assert max(logic_bench.parse_testbench(swapped)["lock_ns"]) == 2590.0


def test_detections_known_answer():
    result = logic_bench.parse_testbench(LOG)
    assert result["detections"][0] == ("DCO step +1%", 264.0, 512.0)
    assert logic_bench.detection_share_max(result["detections"]) == pytest.approx(78.0)


def test_detection_share_max_in_either_order():
    cases = [("a", 264.0, 512.0), ("b", 78.0, 100.0)]
    assert logic_bench.detection_share_max(cases) == pytest.approx(78.0)
    assert logic_bench.detection_share_max(cases[::-1]) == pytest.approx(78.0)


def test_missed_detection_is_counted():
    result = logic_bench.parse_testbench(LOG.replace("264.0 ns, bound 512", " -1.0 ns, bound 512")
                                         .replace("78.0 ns, bound 100", "178.0 ns, bound 100"))
    figures = logic_bench.figures(result, [])
    assert figures["detect_missed"] == 2
    assert figures["detect_cases"] == 3


def test_garbled_detection_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("78.0 ns, bound 100 ns", "78.0 us, bound 100 ns"))


def test_log_without_detections_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("detect")) + "\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


def test_failure_count_must_agree_with_fail_lines():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("logic.failures = 2", "logic.failures = 0"))


def test_missing_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("logic.reset_unknowns = 3\n", ""))


@pytest.mark.parametrize("line", ["logic.failures = 2", "logic.band_distance_max = 1"])
def test_garbled_summary_fails(line):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace(line, line.replace(" = ", " = x")))


def test_repeated_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG + "logic.failures = 2\n")


def test_empty_log_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench("")


def test_log_without_checks_fails():
    summary = "\n".join(line for line in LOG.splitlines() if line.startswith("logic.")) + "\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(summary)


def test_log_without_a_lock_fails():
    text = LOG.replace("lock within 3 us (2342 ns)", "locked").replace("lock within 3 us (2590 ns)", "locked")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


# ==============================================================================
# Bench figures
# ==============================================================================

def test_smoke_failures_count_in_the_bench_failures():
    result = logic_bench.parse_testbench(LOG)
    figures = logic_bench.figures(result, ["lock held", "output enabled"])
    assert figures["failures"] == 4
    assert figures["cosim_failures"] == 2
    assert figures["known_misses"] == 1
    assert figures["lock_ns_max"] == 2590.0


def test_clean_smoke_adds_no_failure():
    result = logic_bench.parse_testbench(LOG)
    assert logic_bench.figures(result, [])["failures"] == 2


def test_missing_smoke_result_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures(logic_bench.parse_testbench(LOG), None)


# ==============================================================================
# Cosim smoke deck
# ==============================================================================

def test_good_smoke_passes():
    assert logic_bench.smoke_failures(GOOD_SMOKE) == []


def test_code_word_moving_the_wrong_way_fails():
    values = dict(GOOD_SMOKE, word_up=517, word_down=523, word_again=517)
    failed = logic_bench.smoke_failures(values)
    assert "code word rises while late" in failed
    assert "code word falls while early" in failed


def test_swapped_rise_and_fall_both_orders():
    rising = dict(GOOD_SMOKE, word_up=523, word_down=519)
    falling = dict(GOOD_SMOKE, word_up=519, word_down=523)
    assert logic_bench.smoke_failures(rising) == []
    assert "code word rises while late" in logic_bench.smoke_failures(falling)


def test_wrong_divider_code_fails():
    assert logic_bench.smoke_failures(dict(GOOD_SMOKE, divp_end=8)) == ["div_p for N = 20"]


def test_missing_smoke_measure_fails():
    values = dict(GOOD_SMOKE)
    del values["lock_end"]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.smoke_failures(values)
