# ------------------------------------------------------------------------------
# tests/test_waveform.py    edge and period measurement on known signals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import waveform


def square(period, high, count, start=0.0, step=1e-13, rise=5e-12):
    time = np.arange(0.0, start + period * count, step)
    phase = ((time - start) % period)
    value = np.clip(np.minimum(phase / rise, (high - phase) / rise + 1), 0, 1)
    value[time < start] = 0
    return time, value


def test_frequency_of_known_clock():
    time, value = square(200e-12, 100e-12, 20)
    assert waveform.frequency(time, value, 0.5) == pytest.approx(5e9, rel=1e-3)


def test_duty_of_known_clock():
    time, value = square(200e-12, 60e-12, 20)
    assert waveform.duty(time, value, 0.5) == pytest.approx(0.30, abs=0.01)


def test_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert waveform.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_offset_sign_late_feedback_is_positive():
    offsets = waveform.nearest_offsets([1.0, 2.0, 3.0], [1.1, 2.1, 3.1])
    assert offsets == pytest.approx([0.1, 0.1, 0.1])
    offsets = waveform.nearest_offsets([1.1, 2.1], [1.0, 2.0])
    assert offsets == pytest.approx([-0.1, -0.1])


def test_edges_between_counts():
    edges = np.arange(0, 10, 0.5)
    assert list(waveform.edges_between(edges, [0, 2, 5])) == [4, 6]


def test_garbled_input_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([], [], 0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.crossings([1.0, 0.0, 2.0], [0.0, 1.0, 0.0], 0.5)
