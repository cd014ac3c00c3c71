# ------------------------------------------------------------------------------
# tests/test_monitor_bench.py    monitor bench transfer, INL and seeds
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import mismatch
from bbpll import monitor_bench as mb
from bbpll.waveform import WaveformError

PS = 1e-12


# ==============================================================================
# Known vernier
# ==============================================================================
# Ring A 400 ps, ring B 398 ps, so the LSB is 2 ps. Both first edges come half
# a period after their trigger.

def rings(interval, laps=150, slow=400 * PS, fast=398 * PS, start=1e-9):
    stop = start + interval
    edges_a = start + slow / 2 + slow * np.arange(laps)
    edges_b = stop + fast / 2 + fast * np.arange(laps)
    return edges_a, edges_b, start, stop


def test_lags_fall_by_the_lsb():
    lags = mb.lap_lags(*rings(100 * PS))
    assert mb.lap_lsb(lags, 2, 120) == pytest.approx(2 * PS, rel=1e-6)
    assert lags[0] == pytest.approx(-1 * PS, rel=1e-6)


def test_lags_do_not_depend_on_the_interval():
    assert np.allclose(mb.lap_lags(*rings(40 * PS)), mb.lap_lags(*rings(150 * PS)))


def test_swapped_rings_fail_the_lsb():
    edges_a, edges_b, start, stop = rings(100 * PS)
    lags = mb.lap_lags(edges_b, edges_a, stop, start)
    with pytest.raises(mb.MonitorBenchError):
        mb.lap_lsb(lags, 2, 120)


def test_too_few_laps_fail():
    with pytest.raises(mb.MonitorBenchError):
        mb.lap_lags([1e-9, 1.4e-9], [1.1e-9, 1.5e-9], 0.9e-9, 1.0e-9)
    with pytest.raises(mb.MonitorBenchError):
        mb.lap_lsb(mb.lap_lags(*rings(100 * PS)), 100, 400)


def test_threshold_from_the_deciding_lap():
    edges_a, edges_b, start, stop = rings(100 * PS)
    lags = mb.lap_lags(edges_a, edges_b, start, stop)
    # lag + 100 ps reaches 0 between laps 49 and 50 (lags are -(n + 1/2) x 2 ps)
    done = edges_a[50] + 30 * PS
    threshold, lap = mb.decision_threshold(lags, edges_a, start, done, 100 * PS)
    assert lap == 50
    assert threshold == pytest.approx(100 * PS + (lags[50] + lags[49]) / 2)
    with pytest.raises(mb.MonitorBenchError):
        mb.decision_threshold(lags, edges_a, start, edges_a[0] - 10 * PS, 100 * PS)


def test_model_offset_of_ideal_rings_is_the_threshold():
    lags = mb.lap_lags(*rings(100 * PS))
    assert mb.model_offset(lags, 3 * PS) == pytest.approx(3 * PS, abs=1e-15)
    late = lags + 5 * PS
    assert mb.model_offset(late, 3 * PS) == pytest.approx(-2 * PS, abs=1e-15)


# ==============================================================================
# INL
# ==============================================================================

SKEWS = np.linspace(-60, 60, 13) * PS


def test_linear_front_end_has_no_inl():
    lags = mb.lap_lags(*rings(100 * PS))
    errors = mb.inl(SKEWS, 120 * PS + SKEWS, 120 * PS, lags, 0.0, 2 * PS)
    assert np.max(np.abs(errors)) < 1e-6


def test_calibration_off_by_one_ps_is_half_an_lsb():
    lags = mb.lap_lags(*rings(100 * PS))
    errors = mb.inl(SKEWS, 120 * PS + SKEWS, 119 * PS, lags, 0.0, 2 * PS)
    assert np.allclose(errors, 0.5, atol=1e-6)


def test_gain_error_of_a_wrong_lsb_grows_with_skew():
    lags = mb.lap_lags(*rings(100 * PS))
    errors = mb.inl(SKEWS, 120 * PS + SKEWS, 120 * PS, lags, 0.0, 4 * PS)
    # the converter gives 30 LSB at +60 ps, a 4 ps LSB expects 15
    assert errors[-1] == pytest.approx(15, abs=1e-6)
    assert errors[0] == pytest.approx(-15, abs=1e-6)


def test_bowed_front_end():
    lags = mb.lap_lags(*rings(100 * PS))
    bow = 2 * PS * (SKEWS / (60 * PS)) ** 2
    errors = mb.inl(SKEWS, 120 * PS + SKEWS + bow, 120 * PS, lags, 0.0, 2 * PS)
    assert mb.worst_magnitude(errors) == pytest.approx(1.0, abs=1e-6)


def test_interval_outside_the_laps_fails():
    lags = mb.lap_lags(*rings(100 * PS, laps=20))
    with pytest.raises(mb.MonitorBenchError):
        mb.inl(SKEWS, 120 * PS + SKEWS, 120 * PS, lags, 0.0, 2 * PS)


def test_code_span_and_wrap():
    lags = mb.lap_lags(*rings(100 * PS))
    low, high = mb.code_span(lags, 120 * PS + SKEWS, 120 * PS, 0.0, 60)
    assert (low, high) == (30, 90)
    with pytest.raises(mb.MonitorBenchError):
        mb.code_span(lags[:70], 120 * PS + SKEWS, 120 * PS, 0.0, 60)


def test_garbled_inputs_fail():
    lags = mb.lap_lags(*rings(100 * PS))
    with pytest.raises(mb.MonitorBenchError):
        mb.inl(SKEWS, (120 * PS + SKEWS)[:5], 120 * PS, lags, 0.0, 2 * PS)
    with pytest.raises(mb.MonitorBenchError):
        mb.inl(SKEWS, 120 * PS + SKEWS, 120 * PS, lags, 0.0, -2 * PS)
    with pytest.raises(mb.MonitorBenchError):
        mb.inl(["a"] * 13, 120 * PS + SKEWS, 120 * PS, lags, 0.0, 2 * PS)
    with pytest.raises(mb.MonitorBenchError):
        mb.inl(SKEWS, 120 * PS + SKEWS, 120 * PS, lags[::-1], 0.0, 2 * PS)


# ==============================================================================
# Seeds
# ==============================================================================

def test_worst_seed_in_both_orders():
    assert mb.worst_seed({1: 0.4, 2: 1.2, 3: 0.7}) == (1.2, 2)
    assert mb.worst_seed({3: 0.7, 2: 1.2, 1: 0.4}) == (1.2, 2)
    assert mb.worst_magnitude([0.3, -1.1]) == pytest.approx(1.1)
    assert mb.worst_magnitude([-1.1, 0.3]) == pytest.approx(1.1)


def test_failed_calibration_fails_the_seeds():
    with pytest.raises(mb.MonitorBenchError, match="did not calibrate"):
        mb.worst_seed({1: 0.4, 2: None})
    with pytest.raises(mb.MonitorBenchError):
        mb.worst_seed({})
    with pytest.raises(mb.MonitorBenchError):
        mb.worst_seed({1: float("nan")})


# ==============================================================================
# Ring tables and the search printout
# ==============================================================================

def test_trim_table_interpolates_between_measured_codes():
    table = mb.trim_table({0: 400 * PS, 32: 420 * PS, 63: 436 * PS, 40: 426 * PS})
    assert table[16] == pytest.approx(410 * PS)
    assert table[40] == pytest.approx(426 * PS)
    assert table[36] == pytest.approx(423 * PS)
    assert len(table) == 64


def test_trim_table_needs_its_codes_and_a_slowing_ring():
    with pytest.raises(mb.MonitorBenchError):
        mb.trim_table({0: 400 * PS, 63: 436 * PS})
    with pytest.raises(mb.MonitorBenchError):
        mb.trim_table({0: 436 * PS, 32: 420 * PS, 63: 400 * PS})
    with pytest.raises(mb.MonitorBenchError):
        mb.trim_table({0: 400 * PS, 32: "x", 63: 436 * PS})
    with pytest.raises(mb.MonitorBenchError):
        mb.trim_table({0: 400 * PS, 32: 420 * PS, 63: 436 * PS, 64: 440 * PS})


SEARCH_OUT = """load trim_a 63 trim_b 0 laps 5
load trim_a 48 trim_b 15 laps 75
trim_found = 1
trim_a = 48
trim_b = 15
cal_code = 75
offset_codes = 75.0000
conversions = 2
"""


def test_search_printout():
    result = mb.search_result(SEARCH_OUT)
    assert result["found"] and (result["trim_a"], result["trim_b"], result["cal_code"]) == (48, 15, 75)
    assert result["loads"] == [(63, 0, 5), (48, 15, 75)]
    assert not mb.search_result(SEARCH_OUT.replace("trim_found = 1", "trim_found = 0"))["found"]


def test_search_printout_missing_or_garbled():
    with pytest.raises(mb.MonitorBenchError):
        mb.search_result(SEARCH_OUT.replace("trim_b = 15\n", ""))
    with pytest.raises(mb.MonitorBenchError):
        mb.search_result("error: no ring table x\n" + SEARCH_OUT)
    with pytest.raises(mb.MonitorBenchError):
        mb.search_result(None)
    with pytest.raises(mb.MonitorBenchError):
        mb.search_result("\n".join(line for line in SEARCH_OUT.split("\n") if not line.startswith("load")))


def test_table_text():
    text = mb.table_text(128 * PS, [400 * PS] * 64, [398 * PS] * 64)
    lines = text.split("\n")
    assert lines[0] == "128.0000" and lines[1] == "0 400.0000 398.0000" and lines[64].startswith("63 ")
    with pytest.raises(mb.MonitorBenchError):
        mb.table_text(128 * PS, [400 * PS] * 63, [398 * PS] * 64)


def test_segment_periods():
    time = np.linspace(0, 10e-9, 20001)
    value = np.where(time < 5e-9, (np.sin(2 * np.pi * time / 0.4e-9) > 0), (np.sin(2 * np.pi * time / 0.5e-9) > 0))
    periods = mb.segment_periods(time, value.astype(float), 0.5, [(0.5e-9, 4.5e-9), (5.5e-9, 9.5e-9)])
    assert periods == pytest.approx([0.4e-9, 0.5e-9], rel=1e-3)
    with pytest.raises(WaveformError):
        mb.segment_periods(time, value.astype(float), 0.5, [(0.5e-9, 0.9e-9)])


# ==============================================================================
# Counter hold
# ==============================================================================

def test_hold_of_a_steady_and_a_leaking_code():
    time = np.linspace(0, 60e-9, 6001)
    one = np.full_like(time, 0.7)
    zero = np.zeros_like(time)
    leaking = np.where(time < 30e-9, 0.7, 0.7 - (time - 30e-9) * 1e8)
    steady = mb.hold_time(time, [one, zero, one], 5e-9, 0.7)
    assert steady["code"] == 5 and steady["full"] and steady["hold_ns"] == pytest.approx(55.0)
    lost = mb.hold_time(time, [one, leaking, zero], 5e-9, 0.7)
    assert lost["code"] == 6 and not lost["full"]
    assert lost["hold_ns"] == pytest.approx(25.0 + 0.21 / 1e8 * 1e9, abs=0.02)


def test_hold_garbled():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(mb.MonitorBenchError):
        mb.hold_time(time, [], 1e-9, 0.7)
    with pytest.raises(mb.MonitorBenchError):
        mb.hold_time(time, [np.zeros(50)], 1e-9, 0.7)
    with pytest.raises(mb.MonitorBenchError):
        mb.hold_time(time, [np.zeros(101)], 9.5e-9, 0.7)


# ==============================================================================
# Mismatch netlist
# ==============================================================================

NETLIST = """** cell a
.subckt ring vdda vss a y
N1 y a vdda vdda pmos_rvt nfin=2 l=21n
N2 y a vss vss nmos_rvt nfin=2 l=21n
Cw1 y 0 {0.15f*wire*cscale}
.ends
.subckt other vdda vss a y
N1 y a vss vss nmos_rvt nfin=1 l=21n
.ends
"""


def test_mismatch_draws_one_value_a_device():
    text, draws = mismatch.apply(NETLIST, ["other"], 7, copies={"ring_a": "ring", "ring_b": "ring"})
    assert len(draws) == 5
    assert text.count("delvtrand=") == 5
    assert ".subckt ring_a " in text and ".subckt ring_b " in text and ".subckt ring " not in text
    again, _ = mismatch.apply(NETLIST, ["other"], 7, copies={"ring_a": "ring", "ring_b": "ring"})
    assert again == text
    other, _ = mismatch.apply(NETLIST, ["other"], 8, copies={"ring_a": "ring", "ring_b": "ring"})
    assert other != text
    assert "Cw1 y 0 {0.15f*wire*cscale}\n" in text


def test_mismatch_draws_of_a_cell_do_not_follow_the_others():
    _, alone = mismatch.apply(NETLIST, ["other"], 7)
    bigger = NETLIST.replace("N2 y a vss", "N3 y a vdda vdda pmos_rvt nfin=1 l=21n\nN2 y a vss")
    text, draws = mismatch.apply(bigger, ["ring", "other"], 7)
    assert draws[-1] == alone[0]
    _, rings = mismatch.apply(NETLIST, [], 7, copies={"ring_a": "ring", "ring_b": "ring"})
    assert rings[:2] != rings[2:]


def test_mismatch_sigma():
    many = ".subckt big a\n" + "".join(f"N{k} a a a a nmos_rvt nfin=1 l=21n\n" for k in range(4000)) + ".ends\n"
    _, draws = mismatch.apply(many, ["big"], 1)
    assert np.std(draws) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(draws)) < 0.001


def test_mismatch_bad_inputs():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, ["missing"], 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, ["ring"], -1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("no cells here", ["ring"], 1)
    marked, _ = mismatch.apply(NETLIST, ["ring"], 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(marked, ["ring"], 1)


# ==============================================================================
# Bench seeds and outcomes
# ==============================================================================

def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "monitor.py"
    spec = importlib.util.spec_from_file_location("monitor_bench_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_seed_lists():
    module = bench()
    assert module.parse_seeds("1,2,3") == [1, 2, 3]
    assert module.parse_seeds("1-30") == list(range(1, 31))
    assert module.parse_seeds("4, 7-8") == [4, 7, 8]
    for text in ("", "a", "1,1", "3-x", "-2"):
        with pytest.raises(ValueError):
            module.parse_seeds(text)


def test_seed_outcomes():
    module = bench()
    good = dict(found=True, inl_lsb=0.8, code_min=30, code_max=100)
    assert module.outcome(good) == (0.8, None)
    assert module.outcome(dict(good, found=False))[0] is None
    assert "range" in module.outcome(dict(good, wraps=True, code_max=131))[1]
    assert module.outcome(dict(seed=4, error="ngspice exit 1"))[1] == "ngspice exit 1"
