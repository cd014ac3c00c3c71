# ------------------------------------------------------------------------------
# tests/test_model_figures.py    lock time, gating, glitches and event records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import model_figures as figures
from bbpll import vcd
from bbpll.model_figures import FigureError

PERIOD = 1 / 6.5e9


def clock(start, count, period=PERIOD, high=0.5):
    rises = start + period * np.arange(count)
    return rises, rises + high * period


# ==============================================================================
# Lock time
# ==============================================================================

def test_lock_time_from_known_flag():
    times = [0.0, 3e-9, 1.2e-6, 1.9e-6, 2.0e-6]
    states = [0, 0, 1, 0, 1]
    elapsed, locked = figures.lock_time(times, states, 7e-9, 3.3e-6)
    assert locked and elapsed == pytest.approx(1.2e-6 - 7e-9, abs=1e-18)


def test_lock_time_ignores_an_unknown_start_and_takes_the_first_rise():
    elapsed, locked = figures.lock_time([0.0, 8e-9, 2.5e-6], [-1, 0, 1], 7e-9, 3.3e-6)
    assert locked and elapsed == pytest.approx(2.5e-6 - 7e-9)


def test_no_lock_gives_the_run_length():
    elapsed, locked = figures.lock_time([0.0], [0], 7e-9, 3.307e-6)
    assert not locked and elapsed == pytest.approx(3.3e-6)
    elapsed, locked = figures.lock_time([0.0, 4e-6], [0, 1], 7e-9, 3.307e-6)
    assert not locked and elapsed == pytest.approx(3.3e-6)


@pytest.mark.parametrize("times, states", [
    ([0.0, 1e-6], [0]),
    ([1e-6, 0.0], [0, 1]),
    ([0.0, 1e-6], [0, 2]),
    ([], []),
    ([0.0, float("nan")], [0, 1]),
    ("flag", [0]),
])
def test_lock_time_refuses_garbled_flags(times, states):
    with pytest.raises(FigureError):
        figures.lock_time(times, states, 7e-9, 3e-6)


def test_lock_high_at_reset_release_fails():
    with pytest.raises(FigureError):
        figures.lock_time([0.0, 1e-9], [0, 1], 7e-9, 3e-6)


def test_worst_in_both_orders():
    assert figures.worst([1.9, 2.7, 2.2]) == (2.7, 1)
    assert figures.worst([2.2, 2.7, 1.9]) == (2.7, 1)
    assert figures.worst([3.3, 1.0])[0] == 3.3 and figures.worst([1.0, 3.3])[0] == 3.3
    with pytest.raises(FigureError):
        figures.worst([])
    with pytest.raises(FigureError):
        figures.worst([1.0, float("nan")])


# ==============================================================================
# Gating and glitches
# ==============================================================================

def test_edges_before_a_known_lock():
    rises, _ = clock(2.0e-6, 100)
    assert figures.edges_before(rises, 2.0e-6 + 10.5 * PERIOD) == 11
    assert figures.edges_before(rises, 1.0e-6) == 0
    with pytest.raises(FigureError):
        figures.edges_before(rises[::-1], 1.0e-6)


def test_clean_clock_has_no_glitch():
    rises, falls = clock(1e-9, 200)
    assert figures.glitches(rises, falls, PERIOD) == dict(narrow=0, short=0, total=0)


def test_known_narrow_pulse_counts_on_the_pulse_rule():
    # one high pulse of 30% of a period, whose low gap after it is 70%
    rises, falls = clock(1e-9, 50)
    falls[20] = rises[20] + 0.3 * PERIOD
    assert figures.glitches(rises, falls, PERIOD) == dict(narrow=1, short=0, total=1)


def test_known_short_period_counts_on_the_period_rule():
    # every edge after the 30th comes 12% of a period early: one period of 88%
    # with its low gap still at 43%
    rises, falls = clock(1e-9, 60, high=0.45)
    rises[30:] -= 0.12 * PERIOD
    falls[30:] -= 0.12 * PERIOD
    assert figures.glitches(rises, falls, PERIOD) == dict(narrow=0, short=1, total=1)


def test_runt_pair_counts_on_both_rules():
    # an extra pulse in the middle of a low gap: three narrow pieces, two short periods
    rises, falls = clock(1e-9, 40)
    extra_rise = falls[10] + 0.15 * PERIOD
    rises = np.sort(np.append(rises, extra_rise))
    falls = np.sort(np.append(falls, extra_rise + 0.1 * PERIOD))
    assert figures.glitches(rises, falls, PERIOD) == dict(narrow=3, short=2, total=5)


@pytest.mark.parametrize("damage", ["double_rise", "swapped", "nan", "period"])
def test_glitches_refuse_garbled_edges(damage):
    rises, falls = clock(1e-9, 20)
    period = PERIOD
    if damage == "double_rise":
        rises = np.sort(np.append(rises, rises[5] + 0.1 * PERIOD))
    elif damage == "swapped":
        rises, falls = rises[::-1], falls
    elif damage == "nan":
        falls = falls.copy()
        falls[3] = np.nan
    else:
        period = 0.0
    with pytest.raises(FigureError):
        figures.glitches(rises, falls, period)


# ==============================================================================
# Feedback rate after lock
# ==============================================================================

def test_feedback_rate_known_counts():
    ref = 1e-9 + 4e-9 * np.arange(200)
    feedback = ref + 30e-12
    assert figures.feedback_rate_error(feedback, ref, 100) == 0
    assert figures.feedback_rate_error(np.delete(feedback, 120), ref, 100) == -1
    # a DCO running N + 1 edges a period gains a feedback edge in 26 periods
    fast = 1e-9 + 4e-9 * (26 / 27) * np.arange(210)
    assert figures.feedback_rate_error(fast, ref, 100) == 2
    with pytest.raises(FigureError):
        figures.feedback_rate_error(feedback, ref, 150)
    with pytest.raises(FigureError):
        figures.feedback_rate_error(feedback[::-1], ref, 100)


# ==============================================================================
# Event records
# ==============================================================================

TEXT = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! lock_d $end
$var wire 1 " band1_d $end
$var wire 1 # band0_d $end
$enddefinitions $end
$dumpvars
x!
0"
1#
$end
#1000
0!
#2000000
1!
1"
#2000500
0#
"""


def test_vcd_known_changes_and_bus():
    signals = vcd.parse(TEXT)
    lock = signals["lock_d"]
    assert lock.times.tolist() == [0.0, 1e-12, 2e-9]
    assert lock.states.tolist() == [-1, 0, 1]
    assert lock.edges("rise").tolist() == [2e-9]
    assert lock.at([0.5e-12, 1.5e-9, 3e-9]).tolist() == [-1, 0, 1]
    assert vcd.bus(signals, ["band1_d", "band0_d"], [1e-9, 2.0002e-9, 2.1e-9]).tolist() == [1, 3, 2]
    assert vcd.bus(signals, ["lock_d", "band0_d"], [0.1e-12]).tolist() == [-1]


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("$timescale 1 fs $end", ""),
    lambda t: t.replace("#2000000", "#20x0"),
    lambda t: t.replace("1#\n$end", "1%\n$end"),
    lambda t: t.replace("$enddefinitions $end", ""),
    lambda t: t.replace("$var wire 1 ! lock_d $end", "").replace('$var wire 1 " band1_d $end', "")
                .replace("$var wire 1 # band0_d $end", ""),
])
def test_vcd_refuses_garbled_text(damage):
    with pytest.raises(vcd.VcdError):
        vcd.parse(damage(TEXT))


def test_vcd_missing_file_and_node(tmp_path):
    with pytest.raises(vcd.VcdError):
        vcd.read(tmp_path / "none.vcd")
    with pytest.raises(vcd.VcdError):
        vcd.bus(vcd.parse(TEXT), ["fine0_d"], [1e-9])


def test_report_counts_a_false_lock_as_the_whole_run():
    from bbpll import model_report
    locked = dict(failure=None, lock_us=2.3)
    late = dict(failure="locked too late for the 64-cycle feedback count", lock_us=3.1)
    false = dict(failure="false lock, feedback count off by -1 over 64 cycles", lock_us=2.8)
    assert model_report.figure(locked) == 2.3
    assert model_report.figure(late) == 3.1
    assert model_report.figure(false) == model_report.RUN_US > model_report.LIMIT_US
