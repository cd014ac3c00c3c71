# ------------------------------------------------------------------------------
# tests/test_logic_bench.py    logic testbench log and smoke-deck checks
# ------------------------------------------------------------------------------
import pytest

from bbpll import logic_bench

LOG = """\
pass  reset: no unknown output
pass  cold start N=13: lock within 3 us (2342 ns)
FAIL  DIVN 12: err set                                     at 48006.0 ns
pass  cold start N=26: lock within 3 us (2590 ns)
FAIL  cold start N=20: lock within 3 us (-1 ns)            at 9120.0 ns
logic.failures = 2
logic.reset_unknowns = 3
logic.sim_ns = 344146
"""

GOOD_SMOKE = dict(fine_start=128, fine_up=131, fine_down=127, fine_again=131, band_end=16,
                  divp_end=4, divext_end=0, out_en_end=1, lock_end=1, lol_end=0)


# ==============================================================================
# Testbench log
# ==============================================================================

def test_known_log():
    result = logic_bench.parse_testbench(LOG)
    assert result["failures"] == 2
    assert result["reset_unknowns"] == 3
    assert result["checks"] == 5
    assert result["sim_ns"] == 344146
    assert result["failed"] == ["DIVN 12: err set", "cold start N=20: lock within 3 us (-1 ns)"]


def test_lock_times_skip_failed_locks():
    assert logic_bench.parse_testbench(LOG)["lock_ns"] == [2342.0, 2590.0]


def test_worst_lock_time_in_either_order():
    swapped = LOG.replace("2342", "TMP").replace("2590", "2342").replace("TMP", "2590")
    assert max(logic_bench.parse_testbench(LOG)["lock_ns"]) == 2590.0
    assert max(logic_bench.parse_testbench(swapped)["lock_ns"]) == 2590.0


def test_failure_count_must_agree_with_fail_lines():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("logic.failures = 2", "logic.failures = 0"))


def test_missing_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG.replace("logic.reset_unknowns = 3\n", ""))


def test_repeated_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG + "logic.failures = 2\n")


def test_empty_log_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench("")


def test_log_without_checks_fails():
    summary = "logic.failures = 0\nlogic.reset_unknowns = 0\nlogic.sim_ns = 10\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(summary)


# ==============================================================================
# Cosim smoke deck
# ==============================================================================

def test_good_smoke_passes():
    assert logic_bench.smoke_failures(GOOD_SMOKE) == []


def test_fine_code_moving_the_wrong_way_fails():
    values = dict(GOOD_SMOKE, fine_up=125, fine_down=131, fine_again=125)
    failed = logic_bench.smoke_failures(values)
    assert "fine code rises while late" in failed
    assert "fine code falls while early" in failed


def test_swapped_rise_and_fall_both_orders():
    rising = dict(GOOD_SMOKE, fine_up=131, fine_down=127)
    falling = dict(GOOD_SMOKE, fine_up=127, fine_down=131)
    assert logic_bench.smoke_failures(rising) == []
    assert "fine code rises while late" in logic_bench.smoke_failures(falling)


def test_wrong_divider_code_fails():
    assert logic_bench.smoke_failures(dict(GOOD_SMOKE, divp_end=8)) == ["div_p for N = 20"]


def test_missing_smoke_measure_fails():
    values = dict(GOOD_SMOKE)
    del values["lock_end"]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.smoke_failures(values)
