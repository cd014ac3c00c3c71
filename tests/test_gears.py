# ------------------------------------------------------------------------------
# tests/test_gears.py    sampled-loop model of the PI filter gears
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import gears

LSB = 0.0007
OPEN = dict(proportional=0, integral=0, update=1)


# ==============================================================================
# Gears and the open loop
# ==============================================================================

def test_gear_scaling_of_both_gears():
    assert gears.gear(2, 32, 4) == dict(proportional=128, integral=32, update=4)
    assert gears.gear(1, 4, 1) == dict(proportional=256, integral=16, update=1)


def test_unknown_update_rate_fails():
    with pytest.raises(gears.GearError):
        gears.gear(2, 32, 3)


def test_open_loop_phase_ramp_has_the_right_sign_and_slope():
    # A DCO 0.1% fast shortens every feedback period by T * (1 - 1/1.001)
    phase, codes = gears.run(OPEN, LSB, 100.0, 0.001, 10)
    slope = gears.REF_PERIOD_PS * (1.0 / 1.001 - 1.0)
    assert np.allclose(np.diff(phase), slope)
    assert phase[0] == 100.0 and np.all(codes == 0)


def test_decision_acts_one_cycle_after_it_is_made():
    # Late at edge 0 is read at edge 1, which raises the code there
    settings = dict(proportional=256, integral=0, update=1)
    _, codes = gears.run(settings, LSB, 50.0, 0.0, 8)
    assert codes[0] == 0
    assert codes[1] == 1


def test_a_late_start_raises_the_code():
    _, codes = gears.run(gears.gear(2, 32, 4), LSB, 300.0, 0.0, 40)
    assert codes[20] > 0


@pytest.mark.parametrize("lsb", [0.0, -0.0007, 0.02, float("nan")])
def test_garbled_lsb_fails(lsb):
    with pytest.raises(gears.GearError):
        gears.run(OPEN, lsb, 0.0, 0.0, 10)


def test_too_short_run_fails():
    with pytest.raises(gears.GearError):
        gears.run(OPEN, LSB, 0.0, 0.0, 4)


def test_missing_gain_fails():
    with pytest.raises(gears.GearError):
        gears.run(dict(proportional=128, update=4), LSB, 0.0, 0.0, 10)


def test_reference_of_wrong_length_fails():
    with pytest.raises(gears.GearError):
        gears.run(OPEN, LSB, 0.0, 0.0, 10, reference_ps=np.zeros(5))


# ==============================================================================
# Step response
# ==============================================================================

def test_step_response_of_the_chosen_gear_settles_inside_60_ps():
    result = gears.step_response(gears.gear(2, 32, 4), 0.00065, 308.0, 0.002, cycles=600, tail=200)
    assert result["crossing"] is not None and result["crossing"] < 100
    assert result["ringing_ps"] < 50.0
    assert result["settled"] < 200


def test_old_acquisition_gains_ring_past_60_ps():
    result = gears.step_response(gears.gear(4, 32, 4), 0.00065, 308.0, 0.002, cycles=600, tail=200)
    assert result["ringing_ps"] > 60.0


def test_ringing_grows_with_beta():
    small = gears.step_response(gears.gear(1, 16, 4), LSB, 154.0, 0.0, cycles=600, tail=200)["ringing_ps"]
    large = gears.step_response(gears.gear(4, 16, 4), LSB, 154.0, 0.0, cycles=600, tail=200)["ringing_ps"]
    assert large > 2.0 * small


def test_step_response_tail_too_long_fails():
    with pytest.raises(gears.GearError):
        gears.step_response(gears.gear(2, 32, 4), LSB, 154.0, 0.0, cycles=100, tail=60)


# ==============================================================================
# Lock rule, pull-in and transfer
# ==============================================================================

def test_lock_rule_holds_after_the_acquisition_settles():
    lock, phase = gears.acquire(gears.gear(2, 32, 4), gears.gear(1, 4, 1), 0.00065, 308.0, -0.002)
    assert lock is not None and 64 <= lock <= 400
    assert np.max(np.abs(phase[lock + 100:])) < 20.0


def test_lock_rule_needs_a_full_window():
    lock, _ = gears.acquire(gears.gear(2, 32, 4), gears.gear(1, 4, 1), 0.00065, 0.0, 0.0)
    assert lock is not None and lock >= 64


def test_acquire_refuses_a_tracking_gear_that_skips_cycles():
    with pytest.raises(gears.GearError):
        gears.acquire(gears.gear(2, 32, 4), gears.gear(2, 32, 4), LSB, 0.0, 0.0)


def test_pull_in_range_grows_with_alpha():
    low = gears.pull_in_range(gears.gear(2, 16, 4), 0.00065)
    high = gears.pull_in_range(gears.gear(2, 32, 4), 0.00065)
    assert 0.002 < low < high < 0.03


def test_transfer_passes_a_slow_tone_and_stops_a_fast_one():
    settings = gears.gear(2, 32, 4)
    assert gears.transfer(settings, 0.00065, 1e6, amplitude_ps=20.0, jitter_ps=1.0, periods=8) == \
        pytest.approx(1.0, abs=0.3)
    assert gears.transfer(settings, 0.00065, 60e6, amplitude_ps=20.0, jitter_ps=1.0, periods=200) < 0.5


def test_transfer_of_no_tone_fails():
    with pytest.raises(gears.GearError):
        gears.transfer(gears.gear(2, 32, 4), LSB, 0.0)
