# ------------------------------------------------------------------------------
# tests/test_loop.py    loop figures on signals with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import loop
from bbpll.waveform import WaveformError


def test_offsets_late_positive_and_missing_edge_is_nan():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    feedback = np.array([0.01, 3.98, 12.03])
    offsets = loop.cycle_offsets(ref, feedback, 4.0)
    assert offsets[0] == pytest.approx(0.01)
    assert offsets[1] == pytest.approx(-0.02)
    assert np.isnan(offsets[2])
    assert offsets[3] == pytest.approx(0.03)


def test_count_errors_finds_a_short_period():
    dco = np.arange(0, 100) * 1.0
    feedback = np.array([0.0, 26.0, 52.0, 77.0])
    errors, counts = loop.count_errors(feedback, dco, 26)
    assert counts == [26, 26, 25]
    assert errors == 1


def test_count_errors_half_modulus_caught():
    dco = np.arange(0, 200) * 1.0
    feedback = np.arange(0, 200, 13) * 1.0
    errors, _ = loop.count_errors(feedback, dco, 26)
    assert errors == len(feedback) - 1


def test_sign_errors_right_sense_is_clean():
    offsets = [10, 10, -10, -10, 10, 10]
    decisions = [1, 1, 0, 0, 1, 1]
    codes = [100, 101, 102, 101, 100, 101]
    assert loop.sign_errors(offsets, decisions, codes, 3.0) == 0


def test_sign_errors_swapped_decision_caught():
    offsets = [10, 10, -10, -10, 10, 10]
    decisions = [0, 0, 1, 1, 0, 0]
    codes = [100, 101, 102, 101, 100, 101]
    assert loop.sign_errors(offsets, decisions, codes, 3.0) == 5


def test_sign_errors_swapped_code_step_caught():
    offsets = [10, 10, 10, 10, 10]
    decisions = [1, 1, 1, 1, 1]
    codes = [100, 100, 99, 98, 97]
    assert loop.sign_errors(offsets, decisions, codes, 3.0) == 3


def test_sign_errors_code_read_one_cycle_late_caught():
    offsets = [10, -10, 10, -10, 10]
    decisions = [1, 0, 1, 0, 1]
    codes = [100, 100, 101, 100, 101]
    assert loop.sign_errors(offsets, decisions, codes, 3.0) == 3


def test_sign_errors_dead_zone_skips():
    assert loop.sign_errors([1, -1, 1, -1], [0, 1, 0, 1], [5, 5, 5, 5], 3.0) == 0


def test_sign_errors_garbled_input_fails():
    with pytest.raises(WaveformError):
        loop.sign_errors([1, 2], [1, 1], [1, 1], 0.0)
    with pytest.raises(WaveformError):
        loop.sign_errors([1, 2, 3], [1, 2, 1], [1, 1, 1], 0.0)


def test_decode_msb_first():
    assert list(loop.decode([[0.7, 0.0, 0.0], [0.0, 0.0, 0.7]], 0.35)) == [4, 1]


def test_average_power_of_known_current():
    time = np.linspace(0, 1e-9, 101)
    current = np.full(101, -2e-3)
    assert loop.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(WaveformError):
        loop.average_power(time, current, 0.7, 2e-9, 3e-9)
