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
logic.preset_drift_phase_ps = 77.2
logic.sim_ns = 344146
"""


def off_record(kind, size, modulus, points):
    lines = [f"offfreq case {kind} {size:.2f} {modulus}"]
    lines += [f"offfreq {time:.1f} {error:.6f} {int(enabled)}" for time, error, enabled in points]
    return "\n".join(lines + ["offfreq end"]) + "\n"


def gated_points(error, cycles=10):
    """Running at a constant error, gated at the cycles-th point."""
    return [(4.0 * (k + 1), error, k + 1 < cycles) for k in range(cycles)]


# Every case gated after 10 cycles at its own error; the DCO step of +1% at
# N = 20 returns instead (below)
OFF_SECTION = "".join(
    off_record(kind, size, modulus, gated_points(size if kind == "dco" else 100.0 / size - 100.0))
    for modulus in (13, 20, 26)
    for kind, size in [("dco", s) for step in (0.5, 1, 1.5, 2, 4, 8) for s in (step, -step)]
    + [("ref", 0.8), ("ref", 1.25)]
    if not (kind == "dco" and size == 1 and modulus == 20))

# +1% falling by 0.1% a cycle to -0.3%, then alternating +-0.3%: the 16-point
# means from the 16th point on are 0.306, 0.263, 0.188, 0.156 and 0.094%, so
# the output is back at the 20th point (80 ns)
BACK_POINTS = ([(4.0 * (k + 1), 1.0 - 0.1 * k, True) for k in range(14)]
               + [(4.0 * (k + 15), 0.3 * (-1) ** k, True) for k in range(30)])

LOG_OFF = LOG + OFF_SECTION + off_record("dco", 1.0, 20, BACK_POINTS)

DRIFT_LOG = """\
pass  drift 9.6% at ss_hot N=13: cold start locks within 3 us, output gated until lock (2350 ns)
pass  drift 9.6% at ss_hot N=13: learned band step 58 codes, DCO 56.8 (locked at band 9 fine 97)
info  drift 9.6% at ss_hot N=13: band 9 to 8 at 45126.5 ns, fine 126, scale 1.0398, step +0.160%
pass  drift 9.6% at ss_hot N=13: lock and output held, no loss_of_lock
FAIL  drift 9.6% at ss_hot N=13: output within 1.0% while enabled (1.24%)  at 403470.5 ns
pass  drift 9.6% at ss_hot N=13: band stepped in lock (4 steps)
logic.drift_error_pct = 1.240
logic.drift_band_steps = 4
logic.drift_step_error_pct = 0.160
logic.drift_step_learned = 58
logic.drift_step_dco = 56.8
logic.failures = 1
logic.known_misses = 0
logic.sim_ns = 404602
"""


def drift_runs(**errors):
    """Parsed drift runs of every case, each with its own output error in %."""
    runs = {}
    for corner in logic_bench.DRIFT_CORNERS:
        for modulus in logic_bench.DRIFT_MODULI:
            name = logic_bench.drift_case_name(corner, modulus)
            text = DRIFT_LOG.replace("= 1.240", f"= {errors.get(name, 0.3):.3f}")
            runs[name] = logic_bench.parse_drift(text.replace("logic.failures = 1", "logic.failures = 0")
                                                 .replace("FAIL  drift", "pass  drift"))
    return runs


DRIFTS = drift_runs()

GOOD_SMOKE = dict(word_start=520, word_up=523, word_down=519, word_again=523, band_end=16,
                  divp_end=4, divext_end=0, out_en_end=1, lock_end=1, lol_end=0)


# ==============================================================================
# Testbench log
# ==============================================================================

def test_known_log():
    result = logic_bench.parse_testbench(LOG_OFF)
    assert result["failures"] == 2
    assert result["known_misses"] == 1
    assert result["reset_unknowns"] == 3
    assert result["band_distance_max"] == 1
    assert result["checks"] == 7
    assert result["sim_ns"] == 344146
    assert result["failed"] == ["DIVN 12: err set", "cold start N=20: lock within 3 us (-1 ns)"]


def test_known_misses_are_listed_apart_from_failures():
    result = logic_bench.parse_testbench(LOG_OFF)
    assert result["missed"] == ["trim search at ss_hot: step 3.36 ps at most 2.5 ps"]
    assert not any("known miss" in name for name in result["failed"])


def test_known_miss_count_must_agree():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace("logic.known_misses = 1", "logic.known_misses = 0"))


def test_known_miss_counted_as_failure_is_caught():
    # A miss printed without its tag is a failure, so the failure count disagrees
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace(" [known miss]\n", "\n"))


def test_lock_times_skip_failed_locks():
    assert logic_bench.parse_testbench(LOG_OFF)["lock_ns"] == [2342.0, 2590.0]


def test_worst_lock_time_in_either_order():
    swapped = LOG_OFF.replace("2342", "TMP").replace("2590", "2342").replace("TMP", "2590")
    assert max(logic_bench.parse_testbench(LOG_OFF)["lock_ns"]) == 2590.0
    assert max(logic_bench.parse_testbench(swapped)["lock_ns"]) == 2590.0


def test_detections_known_answer():
    result = logic_bench.parse_testbench(LOG_OFF)
    assert result["detections"][0] == ("DCO step +1%", 264.0, 512.0)
    assert logic_bench.detection_share_max(result["detections"]) == pytest.approx(78.0)


def test_detection_share_max_in_either_order():
    cases = [("a", 264.0, 512.0), ("b", 78.0, 100.0)]
    assert logic_bench.detection_share_max(cases) == pytest.approx(78.0)
    assert logic_bench.detection_share_max(cases[::-1]) == pytest.approx(78.0)


def test_missed_detection_is_counted():
    result = logic_bench.parse_testbench(LOG_OFF.replace("264.0 ns, bound 512", " -1.0 ns, bound 512")
                                         .replace("78.0 ns, bound 100", "178.0 ns, bound 100"))
    figures = logic_bench.figures(result, [], DRIFTS)
    assert figures["detect_missed"] == 2
    assert figures["detect_cases"] == 3


def test_garbled_detection_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace("78.0 ns, bound 100 ns", "78.0 us, bound 100 ns"))


def test_log_without_detections_fails():
    text = "\n".join(line for line in LOG_OFF.splitlines() if not line.startswith("detect")) + "\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


def test_failure_count_must_agree_with_fail_lines():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace("logic.failures = 2", "logic.failures = 0"))


def test_missing_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace("logic.reset_unknowns = 3\n", ""))


@pytest.mark.parametrize("line", ["logic.failures = 2", "logic.band_distance_max = 1"])
def test_garbled_summary_fails(line):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace(line, line.replace(" = ", " = x")))


def test_repeated_summary_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF + "logic.failures = 2\n")


def test_empty_log_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench("")


def test_log_without_checks_fails():
    summary = "\n".join(line for line in LOG_OFF.splitlines() if line.startswith("logic.")) + "\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(summary)


def test_log_without_a_lock_fails():
    text = LOG_OFF.replace("lock within 3 us (2342 ns)", "locked").replace("lock within 3 us (2590 ns)", "locked")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


def test_missing_drift_phase_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF.replace("logic.preset_drift_phase_ps = 77.2\n", ""))


# ==============================================================================
# Output off frequency
# ==============================================================================

def test_off_frequency_back_known_answer():
    result = logic_bench.off_frequency(BACK_POINTS)
    assert result["ending"] == "back"
    assert result["time_ns"] == pytest.approx(80.0)
    assert result["error_pct"] == pytest.approx(1.0)


def test_off_frequency_mean_keeps_the_sign():
    # +-0.5% about the target is on frequency in the mean from the 16th point;
    # a mean of magnitudes would never return
    points = [(4.0 * (k + 1), 0.5 * (-1) ** k, True) for k in range(40)]
    result = logic_bench.off_frequency(points)
    assert result["ending"] == "back"
    assert result["time_ns"] == pytest.approx(64.0)
    assert result["error_pct"] == pytest.approx(0.5)


def test_off_frequency_gated_known_answer():
    points = [(4.0, 2.0, True), (8.0, -4.5, True), (12.0, 3.0, True), (16.0, 30.0, False)]
    result = logic_bench.off_frequency(points)
    assert result == dict(time_ns=16.0, error_pct=4.5, ending="gated")


def test_off_frequency_largest_error_either_order():
    points = [(4.0, 2.0, True), (8.0, -4.5, True), (12.0, 0.0, False)]
    swapped = [(4.0, -4.5, True), (8.0, 2.0, True), (12.0, 0.0, False)]
    assert logic_bench.off_frequency(points)["error_pct"] == pytest.approx(4.5)
    assert logic_bench.off_frequency(swapped)["error_pct"] == pytest.approx(4.5)


def test_off_frequency_unresolved_record():
    points = [(4.0 * (k + 1), 0.8, True) for k in range(30)]
    result = logic_bench.off_frequency(points)
    assert result["ending"] is None
    assert result["time_ns"] == pytest.approx(120.0)


def test_off_frequency_out_of_order_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.off_frequency([(8.0, 1.0, True), (4.0, 1.0, True)])


def test_off_frequency_cases_from_the_log():
    cases = {case["name"]: case for case in logic_bench.parse_testbench(LOG_OFF)["off_cases"]}
    assert len(cases) == 42
    assert cases["dco_up_1pct_n20"]["ending"] == "back"
    assert cases["dco_up_1pct_n20"]["time_ns"] == pytest.approx(80.0)
    assert cases["dco_down_8pct_n26"] == dict(name="dco_down_8pct_n26", kind="dco", size=-8.0, modulus=26,
                                             time_ns=40.0, error_pct=8.0, ending="gated")
    assert cases["ref_x0p8_n13"]["error_pct"] == pytest.approx(25.0)
    assert cases["ref_x1p25_n13"]["error_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("kind, size, name", [("dco", 0.5, "dco_up_0p5pct_n13"), ("dco", -1.5, "dco_down_1p5pct_n13"),
                                              ("dco", 8.0, "dco_up_8pct_n13"), ("ref", 1.25, "ref_x1p25_n13")])
def test_off_case_names(kind, size, name):
    assert logic_bench.off_case_name(kind, size, 13) == name


def test_missing_off_case_fails():
    text = LOG_OFF.replace("offfreq case ref 1.25 26", "offfreq case ref 1.50 26")
    with pytest.raises(logic_bench.LogicBenchError, match="ref_x1p25_n26"):
        logic_bench.parse_testbench(text)


def test_repeated_off_case_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG_OFF + off_record("dco", 8.0, 13, gated_points(8.0)))


def test_off_record_without_end_fails():
    text = LOG_OFF + "offfreq case dco 3.00 20\nofffreq 4.0 3.0 1\n"
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


def test_garbled_off_point_fails():
    text = LOG_OFF.replace("offfreq 8.0 -8.000000 1", "offfreq 8.0 -8.000000 x", 1)
    assert text != LOG_OFF
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(text)


def test_log_without_off_records_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_testbench(LOG)


# ==============================================================================
# Bench figures
# ==============================================================================

def test_off_frequency_figures():
    figures = logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), [], DRIFTS)
    assert figures["off_cases"] == 42
    assert figures["off_unresolved"] == 0
    assert figures["off_dco_up_1pct_n20_ns"] == pytest.approx(80.0)
    assert figures["off_dco_up_1pct_n20_pct"] == pytest.approx(1.0)
    assert figures["off_time_ns_max"] == pytest.approx(80.0)
    assert figures["off_error_pct_max"] == pytest.approx(25.0)
    assert figures["preset_drift_phase_ps"] == pytest.approx(77.2)


def test_unresolved_off_record_counts_as_failure():
    text = LOG_OFF.replace(off_record("dco", 1.0, 20, BACK_POINTS),
                           off_record("dco", 1.0, 20, [(4.0 * (k + 1), 0.8, True) for k in range(30)]))
    figures = logic_bench.figures(logic_bench.parse_testbench(text), [], DRIFTS)
    assert figures["off_unresolved"] == 1
    assert figures["failures"] == 3


# ==============================================================================
# Drift runs
# ==============================================================================

def test_drift_log_known_answer():
    run = logic_bench.parse_drift(DRIFT_LOG)
    assert run["failures"] == 1
    assert run["failed"] == ["drift 9.6% at ss_hot N=13: output within 1.0% while enabled (1.24%)"]
    assert run["lock_ns"] == pytest.approx(2350.0)
    assert run["error_pct"] == pytest.approx(1.24)
    assert run["step_error_pct"] == pytest.approx(0.16)
    assert run["band_steps"] == 4
    assert run["step_learned"] == 58


def test_drift_failures_count_in_the_bench():
    drifts = dict(DRIFTS, drift_ss_hot_n13=logic_bench.parse_drift(DRIFT_LOG))
    assert logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), [], drifts)["failures"] == 3


def test_drift_largest_error_either_order():
    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        drifts = drift_runs(drift_tt_n13=first, drift_ff_cold_n26=second)
        figures = logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), [], drifts)
        assert figures["drift_error_pct_max"] == pytest.approx(0.7)
        assert figures["drift_tt_n13_error_pct"] == pytest.approx(first)


def test_drift_largest_step_error_either_order():
    for first, second in ((0.12, 0.45), (0.45, 0.12)):
        drifts = dict(DRIFTS)
        drifts["drift_ss_hot_n13"] = dict(drifts["drift_ss_hot_n13"], step_error_pct=first)
        drifts["drift_ff_cold_n26"] = dict(drifts["drift_ff_cold_n26"], step_error_pct=second)
        figures = logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), [], drifts)
        assert figures["drift_step_error_pct_max"] == pytest.approx(0.45)
        assert figures["drift_ss_hot_n13_step_error_pct"] == pytest.approx(first)


def test_drift_case_names():
    assert logic_bench.drift_case_name("ff_cold", 13) == "drift_ff_cold_n13"
    assert logic_bench.drift_case_name("ss_hot", 20) == "drift_ss_hot_n20"
    for corner, modulus in (("typical", 13), ("tt", 12), ("tt", 27)):
        with pytest.raises(logic_bench.LogicBenchError):
            logic_bench.drift_case_name(corner, modulus)


def test_missing_drift_run_fails():
    drifts = dict(DRIFTS)
    del drifts["drift_ff_cold_n26"]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), [], drifts)


def test_drift_failure_count_must_agree():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_drift(DRIFT_LOG.replace("logic.failures = 1", "logic.failures = 0"))


def test_drift_log_without_its_cold_start_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_drift("\n".join(line for line in DRIFT_LOG.splitlines() if "cold start" not in line))


def test_drift_log_without_step_error_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_drift(DRIFT_LOG.replace("logic.drift_step_error_pct = 0.160\n", ""))


@pytest.mark.parametrize("name, value, line", [
    ("off_dco_up_1pct_n20_pct", 1.3912, "off_dco_up_1pct_n20_pct = 1.39"),
    ("off_dco_up_1pct_n20_ns", 1128.04, "off_dco_up_1pct_n20_ns = 1128.0"),
    ("preset_drift_phase_ps", 77.24, "preset_drift_phase_ps = 77.2"),
    ("off_unresolved", 0, "off_unresolved = 0"),
    ("drift_tt_n13_error_pct", 0.2271, "drift_tt_n13_error_pct = 0.23"),
    ("failures", 2, "failures = 2"),
])
def test_figure_lines(name, value, line):
    assert logic_bench.figure_line(name, value) == line

def test_smoke_failures_count_in_the_bench_failures():
    result = logic_bench.parse_testbench(LOG_OFF)
    figures = logic_bench.figures(result, ["lock held", "output enabled"], DRIFTS)
    assert figures["failures"] == 4
    assert figures["cosim_failures"] == 2
    assert figures["known_misses"] == 1
    assert figures["lock_ns_max"] == 2590.0


def test_clean_smoke_adds_no_failure():
    result = logic_bench.parse_testbench(LOG_OFF)
    assert logic_bench.figures(result, [], DRIFTS)["failures"] == 2


def test_missing_smoke_result_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures(logic_bench.parse_testbench(LOG_OFF), None, DRIFTS)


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


# ==============================================================================
# Drift sweep report
# ==============================================================================

def sweep_runs(rising=True):
    """Runs at every corner and N, step errors 0.1% to 1.4% rising or falling with N."""
    run = logic_bench.parse_drift(DRIFT_LOG)
    return {(corner, n): dict(run, step_error_pct=0.1 * ((n - 12) if rising else (27 - n)))
            for corner in logic_bench.DRIFT_CORNERS for n in logic_bench.SWEEP_MODULI}


def test_drift_report_names_the_worst_step_and_the_failures():
    text = logic_bench.drift_report(sweep_runs(), "abc1234")
    assert "The largest band step error is 1.40% at N = 26." in text
    assert "The largest band step error is 1.40% at N = 13." in logic_bench.drift_report(sweep_runs(False), "abc1234")
    assert "- N = 13: drift 9.6% at ss_hot N=13: output within 1.0% while enabled (1.24%)." in text
    assert "commit abc1234" in text


def test_drift_report_without_a_run_fails():
    runs = sweep_runs()
    del runs[("ss_hot", 20)]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.drift_report(runs, "abc1234")
