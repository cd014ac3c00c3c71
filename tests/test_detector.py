# ------------------------------------------------------------------------------
# tests/test_detector.py    balance point and output-gate measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll.detector import balance_point, decisions, glitches, smallest_swing, transition
from bbpll.waveform import WaveformError

VDD    = 0.7
PERIOD = 100e-12
STEP   = 0.5e-12


def clock(pulses, stop):
    """Trapezoid waveform high over each (start, width), 2 ps edges."""
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start) / 2e-12, 0, 1)
        fall = np.clip((time - start - width) / 2e-12, 0, 1)
        value += VDD * (rise - fall)
    return time, value


def square(count, duty=0.5):
    return [(10e-12 + index * PERIOD, duty * PERIOD) for index in range(count)]


# ==============================================================================
# Balance point
# ==============================================================================

def test_balance_point_finds_known_flip_with_offset():
    flip, runs = balance_point(lambda skew: (skew > 1.23e-12, skew + 5e-12), -30e-12, 30e-12, 0.1e-12)
    assert flip == pytest.approx(6.23e-12, abs=0.06e-12)
    assert runs == 12


def test_balance_point_negative_flip():
    flip, _ = balance_point(lambda skew: (skew > -4e-12, skew), -30e-12, 30e-12, 0.1e-12)
    assert flip == pytest.approx(-4e-12, abs=0.06e-12)


def test_balance_point_refuses_swapped_sense():
    with pytest.raises(ValueError):
        balance_point(lambda skew: (skew < 0, skew), -30e-12, 30e-12, 0.1e-12)


def test_balance_point_refuses_range_without_flip():
    with pytest.raises(ValueError):
        balance_point(lambda skew: (skew > 40e-12, skew), -30e-12, 30e-12, 0.1e-12)


def test_balance_point_refuses_garbled_answer():
    with pytest.raises(ValueError):
        balance_point(lambda skew: None, -30e-12, 30e-12, 0.1e-12)
    with pytest.raises(ValueError):
        balance_point(lambda skew: (skew > 0, float("nan")), -30e-12, 30e-12, 0.1e-12)


# ==============================================================================
# Decisions
# ==============================================================================

def test_decisions_reads_levels_after_each_edge():
    time, value = clock([(20e-12, 500e-12)], 1000e-12)
    assert decisions(time, value, [0.0, 500e-12], VDD, 100e-12) == [True, False]


def test_decisions_refuses_output_moving_late():
    time, value = clock([(150e-12, 370e-12)], 1000e-12)
    with pytest.raises(WaveformError):
        decisions(time, value, [0.0, 500e-12], VDD, 100e-12)


def test_decisions_refuses_missing_input():
    time, value = clock([(20e-12, 400e-12)], 1000e-12)
    with pytest.raises(WaveformError):
        decisions(time, value, [], VDD, 100e-12)
    value[10] = np.nan
    with pytest.raises(WaveformError):
        decisions(time, value, [0.0], VDD, 100e-12)


# ==============================================================================
# Transition
# ==============================================================================

def ramp(points, stop=400e-12):
    """Piecewise-linear waveform through (time, volts) corners."""
    time = np.arange(0, stop, STEP)
    corners_t, corners_v = zip(*points)
    return time, np.interp(time, corners_t, corners_v)


def test_transition_times_a_rising_output():
    # 10% of vdd at 126 ps, 90% at 174 ps, edge at 50 ps
    time, value = ramp([(0, 0), (120e-12, 0), (180e-12, VDD)])
    left, settled, high = transition(time, value, 50e-12, 390e-12, VDD)
    assert high
    assert left == pytest.approx(76e-12, abs=0.2e-12)
    assert settled == pytest.approx(124e-12, abs=0.2e-12)


def test_transition_times_a_falling_output():
    time, value = ramp([(0, VDD), (60e-12, VDD), (260e-12, 0)])
    left, settled, high = transition(time, value, 10e-12, 390e-12, VDD)
    assert not high
    assert left == pytest.approx(70e-12, abs=0.2e-12)
    assert settled == pytest.approx(230e-12, abs=0.2e-12)


def test_transition_of_an_output_that_stays():
    time, value = ramp([(0, VDD), (400e-12, VDD)])
    assert transition(time, value, 50e-12, 390e-12, VDD) == (None, None, True)


def test_transition_counts_a_dip_back_to_the_same_rail():
    time, value = ramp([(0, 0), (100e-12, 0), (110e-12, 0.3), (120e-12, 0)])
    left, settled, high = transition(time, value, 0.0, 390e-12, VDD)
    assert not high
    assert left == pytest.approx(100e-12 + 0.07 / 0.3 * 10e-12, abs=0.2e-12)
    assert settled == pytest.approx(110e-12 + 0.23 / 0.3 * 10e-12, abs=0.2e-12)


def test_transition_refuses_an_output_between_rails():
    time, value = ramp([(0, 0), (120e-12, 0), (180e-12, 0.4)])
    with pytest.raises(WaveformError):
        transition(time, value, 50e-12, 390e-12, VDD)


def test_transition_refuses_garbled_input():
    time, value = ramp([(0, 0), (120e-12, 0), (180e-12, VDD)])
    with pytest.raises(WaveformError):
        transition(time, value, 50e-12, 500e-12, VDD)
    with pytest.raises(WaveformError):
        transition(time, value[:-1], 50e-12, 390e-12, VDD)
    value[100] = np.nan
    with pytest.raises(WaveformError):
        transition(time, value, 50e-12, 390e-12, VDD)


# ==============================================================================
# Glitches
# ==============================================================================

def test_clean_clock_has_no_glitch():
    time, value = clock(square(10), 1100e-12)
    assert glitches(time, value, VDD, PERIOD) == 0


def test_short_high_pulse_counts_once():
    pulses = square(4) + [(10e-12 + 6 * PERIOD, 0.3 * PERIOD)]
    time, value = clock(pulses, 1100e-12)
    assert glitches(time, value, VDD, PERIOD) == 1


def test_threshold_is_forty_percent_of_period():
    time, value = clock([(100e-12, 0.45 * PERIOD), (400e-12, 0.35 * PERIOD)], 800e-12)
    assert glitches(time, value, VDD, PERIOD) == 1


def test_short_low_gap_counts_once():
    pulses = [(10e-12, 0.5 * PERIOD), (10e-12 + 0.7 * PERIOD, 0.8 * PERIOD)]
    time, value = clock(pulses, 500e-12)
    assert glitches(time, value, VDD, PERIOD) == 1


def test_runt_counts_once():
    time, value = clock(square(3), 600e-12)
    bump = (time > 450e-12) & (time < 470e-12)
    value[bump] = 0.3 * VDD
    assert glitches(time, value, VDD, PERIOD) == 1


def test_glitches_refuse_garbled_input():
    time, value = clock(square(3), 400e-12)
    with pytest.raises(WaveformError):
        glitches(time, value[:-1], VDD, PERIOD)
    with pytest.raises(WaveformError):
        glitches(time, value, VDD, 0.0)


# ==============================================================================
# Swing
# ==============================================================================

def sine(first, second, periods=8):
    time = np.arange(0, periods * PERIOD, STEP)
    amplitude = np.where(time < periods * PERIOD / 2, first, second)
    return time, 0.35 + amplitude * np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("first, second", [(0.35, 0.2), (0.2, 0.35)])
def test_smallest_swing_picks_the_smaller_in_either_order(first, second):
    time, value = sine(first, second)
    assert smallest_swing(time, value, PERIOD, 0.0, 8 * PERIOD) == pytest.approx(0.4, abs=0.01)


def test_smallest_swing_refuses_short_window():
    time, value = sine(0.3, 0.3)
    with pytest.raises(WaveformError):
        smallest_swing(time, value, PERIOD, 0.0, 0.5 * PERIOD)
