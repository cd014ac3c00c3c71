# ------------------------------------------------------------------------------
# tests/test_noise_isf.py    kick shifts, weighting and fine steps
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import isf
from bbpll.isf import IsfError, Kick

PERIOD = 150e-12
STEP   = 0.05e-12
VDD    = 0.7


def clock(stop, delay):
    """Smooth clock, delayed by delay(t) seconds at each time."""
    time = np.arange(0, stop, STEP)
    shifted = time - delay(time)
    return time, VDD / 2 * (1 + np.tanh(4 * np.sin(2 * math.pi * shifted / PERIOD)))


def kicked_pair(kicks, moves):
    """Reference clock and one whose delay steps by moves[k] half a cycle after kick k."""
    stop = kicks[-1].time + 3 * PERIOD

    def delay(time):
        total = np.zeros_like(time)
        for kick, move in zip(kicks, moves):
            total += move * (time > kick.time + 0.5 * PERIOD)
        return total

    return clock(stop, lambda t: 0 * t), clock(stop, delay)


# ==============================================================================
# Kick plan
# ==============================================================================

def test_plan_visits_every_node_and_alternates_sign():
    kicks = isf.plan(PERIOD, 4, charge=0.1e-15)
    assert len(kicks) == 12
    assert [k.node for k in kicks[:4]] == ["n1", "n2", "n3", "n1"]
    assert [math.copysign(1, k.charge) for k in kicks[:3]] == [1, -1, 1]
    gaps = np.diff([k.time for k in kicks])
    assert np.all(gaps > isf.SPACING * PERIOD * 0.9)


def test_reference_sources_keep_the_breakpoints():
    kicks = isf.plan(PERIOD, 2)
    kicked = isf.kick_sources(kicks, kicked=True)
    reference = isf.kick_sources(kicks, kicked=False)
    assert len(kicked) == len(reference) == 3
    assert [line.count(" ") for line in kicked] == [line.count(" ") for line in reference]
    assert "e-05" in kicked[0] and "e-05" not in reference[0]


# ==============================================================================
# Shifts of a synthetic kicked clock
# ==============================================================================

def test_shifts_recover_known_delays_with_their_sign():
    kicks = [Kick((6 + 2 * k + 0.3) * PERIOD, isf.NODES[k % 3], 0.1e-15) for k in range(6)]
    moves = [0.4e-12, -0.7e-12, 1.1e-12, 0.0, -0.2e-12, 0.9e-12]
    reference, kicked = kicked_pair(kicks, moves)
    phases, deltas = isf.shifts(reference, kicked, kicks, VDD / 2, PERIOD)
    assert deltas == pytest.approx(moves, abs=0.01e-12)
    assert phases == pytest.approx([0.3] * 6, abs=0.01)


def test_shifts_of_swapped_runs_change_sign():
    kicks = [Kick((6 + 2 * k + 0.6) * PERIOD, "n1", 0.1e-15) for k in range(3)]
    moves = [0.5e-12, 0.8e-12, -0.3e-12]
    reference, kicked = kicked_pair(kicks, moves)
    _, deltas = isf.shifts(kicked, reference, kicks, VDD / 2, PERIOD)
    assert deltas == pytest.approx([-m for m in moves], abs=0.01e-12)


def test_shift_larger_than_a_quarter_period_fails():
    kicks = [Kick(6.3 * PERIOD, "n1", 0.1e-15)]
    reference, kicked = kicked_pair(kicks, [0.3 * PERIOD])
    with pytest.raises(IsfError):
        isf.shifts(reference, kicked, kicks, VDD / 2, PERIOD)


def test_kicks_closer_than_the_settling_window_fail():
    kicks = [Kick(6.3 * PERIOD, "n1", 0.1e-15), Kick(7.0 * PERIOD, "n2", 0.1e-15)]
    reference, kicked = kicked_pair(kicks, [0.0, 0.0])
    with pytest.raises(IsfError):
        isf.shifts(reference, kicked, kicks, VDD / 2, PERIOD)


def test_sensitivity_divides_by_the_charge_and_sorts():
    kicks = [Kick(1.0, "n1", 0.1e-15), Kick(2.0, "n2", -0.1e-15), Kick(3.0, "n3", 0.2e-15),
             Kick(4.0, "n1", -0.1e-15), Kick(5.0, "n2", 0.1e-15), Kick(6.0, "n3", 0.1e-15)]
    phases = [0.7, 0.2, 0.5, 0.1, 0.9, 0.3]
    deltas = [1e-12, 1e-12, 1e-12, 1e-12, -2e-12, 1e-12]
    result = isf.sensitivity(kicks, phases, deltas)
    p, h = result["n1"]
    assert list(p) == [0.1, 0.7]
    assert h == pytest.approx([-1e4, 1e4])
    assert result["n2"][1] == pytest.approx([-1e4, -2e4])
    assert result["n3"][1] == pytest.approx([1e4, 5e3])


# ==============================================================================
# Cyclostationary weighting
# ==============================================================================

def grid(count=240):
    # uneven phases, denser near 0.25
    uniform = (np.arange(count) + 0.5) / count
    return np.sort((uniform + 0.08 * np.sin(2 * math.pi * uniform) / (2 * math.pi)) % 1.0)


def test_cycle_mean_on_an_uneven_grid():
    p = grid()
    assert isf.cycle_mean(p, 2 + np.cos(2 * math.pi * p)) == pytest.approx(2.0, rel=1e-3)


def test_thermal_weighting_squares_the_sensitivity():
    p = grid()
    h = 5e3 * np.cos(2 * math.pi * p)
    white = 1e-24 * (1 + np.cos(2 * math.pi * p))
    assert isf.thermal_rate(p, h, white) == pytest.approx(5e3 ** 2 * 1e-24 / 2, rel=1e-3)


def test_thermal_weighting_follows_the_bias_point():
    p = grid()
    h = 5e3 * (1 + np.cos(2 * math.pi * p))
    on_peak = 1e-24 * (1 + np.cos(2 * math.pi * p))
    off_peak = 1e-24 * (1 - np.cos(2 * math.pi * p))
    # <(1+c)^3> = 2.5 and <(1+c)^2 (1-c)> = 0.5
    assert isf.thermal_rate(p, h, on_peak) == pytest.approx(25e6 * 1e-24 * 2.5, rel=1e-3)
    assert isf.thermal_rate(p, h, off_peak) == pytest.approx(25e6 * 1e-24 * 0.5, rel=1e-3)


def test_flicker_weighting_takes_the_mean_before_squaring():
    p = grid()
    h = 5e3 * np.cos(2 * math.pi * p)
    flat = np.full(p.size, 4e-18)
    assert isf.flicker_rate(p, h, flat, 1) == pytest.approx(0.0, abs=1e-12)
    shaped = 4e-18 * (1 + np.cos(2 * math.pi * p)) ** 2
    expected = (5e3 * 2e-9 * 0.5) ** 2
    assert isf.flicker_rate(p, h, shaped, 1) == pytest.approx(expected, rel=1e-3)
    assert isf.flicker_rate(p, h, shaped, -1) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("phases, values", [
    ([0.5, 0.2], [1.0, 1.0]),
    ([0.2, 0.2], [1.0, 1.0]),
    ([0.2, 1.0], [1.0, 1.0]),
    ([-0.1, 0.5], [1.0, 1.0]),
    ([0.2, 0.5], [1.0, math.nan]),
    ([0.2, 0.5], [1.0]),
    ([0.2], [1.0]),
])
def test_garbled_weighting_input_fails(phases, values):
    with pytest.raises(IsfError):
        isf.cycle_mean(phases, values)


def test_negative_density_or_bad_polarity_fails():
    with pytest.raises(IsfError):
        isf.thermal_rate([0.1, 0.5], [1.0, 1.0], [1.0, -1.0])
    with pytest.raises(IsfError):
        isf.flicker_rate([0.1, 0.5], [1.0, 1.0], [1.0, 1.0], 0)


def test_bias_points_interpolate_the_unkicked_run():
    time = np.linspace(0, 1e-9, 1001)
    nodes = {"n1": time * 1e9, "n2": 1 - time * 1e9}
    points = isf.bias_points(time, nodes, 0.2e-9, 0.4e-9, [0.0, 0.5])
    assert points[0] == pytest.approx({"n1": 0.2, "n2": 0.8})
    assert points[1] == pytest.approx({"n1": 0.4, "n2": 0.6})
    with pytest.raises(IsfError):
        isf.bias_points(time, nodes, 0.9e-9, 0.4e-9, [0.5])


# ==============================================================================
# Fine steps
# ==============================================================================

def test_segment_frequencies_of_a_stepped_clock():
    period = 154e-12
    codes = [10, 11, 12, 13]
    frequencies = np.array([6.48e9, 6.485e9, 6.4875e9, 6.493e9])
    starts = isf.segment_starts(len(codes), period)
    stop = (isf.START_CYCLES + len(codes) * isf.HOLD) * period
    time = np.arange(0, stop, 0.02e-12)
    phase = np.zeros_like(time)
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else stop
        inside = (time >= start) & (time < end)
        base = phase[time < start][-1] if start > 0 else 0.0
        phase[inside] = base + (time[inside] - start) * frequencies[k]
    value = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * math.pi * phase)))
    measured = isf.segment_frequencies(time, value, VDD / 2, len(codes), period)
    assert measured == pytest.approx(frequencies, rel=2e-5)
    steps = isf.steps(measured)
    assert steps == pytest.approx(frequencies[1:] / frequencies[:-1] - 1, abs=2e-5)
    assert steps[1] < steps[0] and steps[1] < steps[2]


def test_segment_without_enough_edges_fails():
    time = np.arange(0, 2e-9, 0.1e-12)
    value = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * math.pi * time / 1e-9)))
    with pytest.raises(IsfError):
        isf.segment_frequencies(time, value, VDD / 2, 3, 154e-12)


@pytest.mark.parametrize("frequencies", [[6.5e9], [6.5e9, math.nan], [6.5e9, -1.0]])
def test_garbled_frequencies_fail(frequencies):
    with pytest.raises(IsfError):
        isf.steps(frequencies)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(IsfError):
        isf.read_table(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(IsfError):
        isf.read_table(garbled, 2)


def test_largest_step_in_both_orders():
    rising = [6.500e9, 6.505e9, 6.507e9, 6.514e9]
    assert isf.largest_step(rising) == pytest.approx(7e6 / 6.507e9)
    other = [6.500e9, 6.507e9, 6.509e9, 6.514e9]
    assert isf.largest_step(other) == pytest.approx(7e6 / 6.500e9)
