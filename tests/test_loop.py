# ------------------------------------------------------------------------------
# tests/test_loop.py    loop figures on signals with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import loop
from bbpll.waveform import WaveformError

REF_PERIOD = 4e-9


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


# ==============================================================================
# Sign check by side
# ==============================================================================
# A limit cycle of seven cycles with two late and three early offsets outside
# a 3 ps dead zone and one inside it on each side. The code word moves up by
# one after a late decision and down by one after an early one. The last
# cycle has no next code and is not judged.

SIGN_CYCLE_PS = [5.0, 8.0, 2.0, -4.0, -7.0, -5.0, -1.0]
SIGN_REPEATS = 3
LATE_JUDGED = [0, 1, 7, 8, 14, 15]
EARLY_JUDGED = [3, 4, 5, 10, 11, 12, 17, 18, 19]


def sign_record(swap_side=None, swapped="code"):
    """Offsets, decisions and code words, with one side's decision or code step swapped."""
    offsets = np.array(SIGN_CYCLE_PS * SIGN_REPEATS)
    late = offsets > 0
    decisions = late.astype(int)
    steps = np.where(late, 1, -1)
    side = late if swap_side == "late" else ~late if swap_side == "early" else np.zeros_like(late)
    if swapped == "decision":
        decisions[side] = 1 - decisions[side]
        steps = np.where(decisions == 1, 1, -1)
    else:
        steps[side] = -steps[side]
    codes = 100 + np.concatenate([[0], np.cumsum(steps[:-1])])
    return offsets, decisions, codes


def test_sign_check_counts_each_side_of_a_right_record():
    result = loop.sign_check(*sign_record(), 3.0)
    assert result == dict(wrong=[], early=len(EARLY_JUDGED), late=len(LATE_JUDGED))
    assert loop.sign_errors(*sign_record(), 3.0) == 0


@pytest.mark.parametrize("swapped", ["code", "decision"])
@pytest.mark.parametrize("side, judged", [("late", LATE_JUDGED), ("early", EARLY_JUDGED)])
def test_sign_check_catches_one_side_swapped(side, judged, swapped):
    # the other side still corrects the right way, so only this side's cycles are wrong
    record = sign_record(side, swapped)
    result = loop.sign_check(*record, 3.0)
    assert result["wrong"] == judged
    assert (result["early"], result["late"]) == (len(EARLY_JUDGED), len(LATE_JUDGED))
    assert loop.sign_errors(*record, 3.0) == len(judged) > 0


def test_sign_check_dead_zone_bounds_each_side():
    # at 5 ps the offsets of exactly 5 and -5 ps lie in the dead zone
    result = loop.sign_check(*sign_record(), 5.0)
    assert (result["early"], result["late"]) == (3, 3)
    assert loop.sign_check(*sign_record("late"), 5.0)["wrong"] == [1, 8, 15]
    assert loop.sign_check(*sign_record("late"), 8.0) == dict(wrong=[], early=0, late=0)


@pytest.mark.parametrize("change", ["short", "length", "decision", "half", "offset", "code", "zone", "nan zone"])
def test_sign_check_garbled_input_fails(change):
    offsets, decisions, codes = sign_record()
    offsets, decisions, codes, zone = offsets.astype(float), decisions.astype(float), codes.astype(float), 3.0
    if change == "short":
        offsets, decisions, codes = offsets[:2], decisions[:2], codes[:2]
    elif change == "length":
        codes = codes[:-1]
    elif change == "decision":
        decisions[4] = 2
    elif change == "half":
        decisions[4] = 0.5
    elif change == "offset":
        offsets[4] = np.nan
    elif change == "code":
        codes[4] = np.nan
    elif change == "zone":
        zone = -1.0
    else:
        zone = float("nan")
    with pytest.raises(WaveformError):
        loop.sign_check(offsets, decisions, codes, zone)
    with pytest.raises(WaveformError):
        loop.sign_errors(offsets, decisions, codes, zone)


def test_decode_msb_first():
    assert list(loop.decode([[0.7, 0.0, 0.0], [0.0, 0.0, 0.7]], 0.35)) == [4, 1]


def test_average_power_of_known_current():
    time = np.linspace(0, 1e-9, 101)
    current = np.full(101, -2e-3)
    assert loop.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(WaveformError):
        loop.average_power(time, current, 0.7, 2e-9, 3e-9)


# ==============================================================================
# Band pick
# ==============================================================================

def test_nearest_band_by_ratio_in_both_orders():
    assert loop.nearest_band({15: 6.30e9, 16: 6.60e9}, 6.5e9) == 16
    assert loop.nearest_band({16: 6.60e9, 15: 6.30e9}, 6.5e9) == 16
    assert loop.nearest_band({15: 6.45e9, 16: 6.60e9}, 6.5e9) == 15
    assert loop.nearest_band({16: 6.60e9, 15: 6.45e9}, 6.5e9) == 15


def test_nearest_band_garbled_fails():
    with pytest.raises(WaveformError):
        loop.nearest_band({}, 6.5e9)
    with pytest.raises(WaveformError):
        loop.nearest_band({15: float("nan"), 16: 6.6e9}, 6.5e9)
    with pytest.raises(WaveformError):
        loop.nearest_band({15: -1.0, 16: 6.6e9}, 6.5e9)


# ==============================================================================
# Lock rule
# ==============================================================================
# A tracking gear of one cycle latency: the decision of cycle k sets the code
# of cycle k + 1, and a code above the one that meets the target shortens the
# feedback period by lsb_ps for each LSB.

LSB_PS = 2.8
CENTRE = 140


def tracking_loop(cycles=40, lsb_ps=LSB_PS, offset_ps=2.0, drift_ps=0.0, start_ps=0.0, stuck=False,
                  step_ps=0.0, step_cycle=None):
    error, integral, decision = start_ps, 0.0, 0
    errors, codes, periods = [], [], []
    for k in range(cycles):
        if step_cycle is not None and k == step_cycle:
            error -= step_ps
        code = 0 if stuck else int(round(integral + decision))
        errors.append(error)
        codes.append(CENTRE + code)
        periods.append(REF_PERIOD + (drift_ps - lsb_ps * code) * 1e-12)
        decision = 1 if error > offset_ps else -1
        if not stuck:
            integral += decision / 16
        error += drift_ps - lsb_ps * code
    return np.array(errors), np.array(codes), np.array(periods)


def test_lock_rule_passes_a_locked_tracking_gear():
    errors, codes, periods = tracking_loop()
    parts = loop.lock_rule(errors, codes, periods)
    assert parts["locked"], parts
    assert parts["judged"] == loop.LOCK_JUDGED
    assert parts["period_errors"] == 0 and parts["period_checks"] >= loop.LOCK_PERIOD_CHECKS
    assert parts["spread_ps"] == pytest.approx(3 * LSB_PS)


def test_lock_rule_fails_a_runaway():
    # a DCO 1% off its fit drifts 40 ps a cycle, far past what the integral follows
    errors, codes, periods = tracking_loop(drift_ps=40.0)
    parts = loop.lock_rule(errors, codes, periods)
    assert not parts["locked"]
    assert parts["growth_ps"] > loop.LOCK_GROWTH_PS


def test_lock_rule_fails_a_stuck_code():
    errors, codes, periods = tracking_loop(stuck=True, start_ps=1.0)
    parts = loop.lock_rule(errors, codes, periods)
    assert not parts["locked"]
    assert parts["code_moves"] == 0 and parts["period_checks"] == 0
    assert parts["spread_ps"] == pytest.approx(0.0)


def test_lock_rule_fails_a_hunting_loop():
    cycle = np.arange(40)
    errors = 30 * np.sin(2 * np.pi * cycle / 12)
    codes = CENTRE + np.round(np.sin(2 * np.pi * (cycle - 3) / 12) * 3)
    periods = REF_PERIOD - LSB_PS * 1e-12 * (codes - CENTRE)
    parts = loop.lock_rule(errors, codes, periods)
    assert not parts["locked"]
    assert parts["spread_ps"] > loop.LOCK_SPREAD_PS


def test_lock_rule_fails_a_period_that_moves_the_wrong_way():
    errors, codes, periods = tracking_loop()
    swapped = 2 * REF_PERIOD - periods
    parts = loop.lock_rule(errors, codes, swapped)
    assert not parts["locked"]
    assert parts["period_errors"] == parts["period_checks"] > 0


def test_lock_rule_needs_enough_cycles():
    errors, codes, periods = tracking_loop(cycles=loop.LOCK_JUDGED - 1)
    parts = loop.lock_rule(errors, codes, periods)
    assert not parts["locked"]
    assert parts["judged"] == loop.LOCK_JUDGED - 1


def test_lock_rule_garbled_input_fails():
    errors, codes, periods = tracking_loop()
    with pytest.raises(WaveformError):
        loop.lock_rule(errors[:-1], codes, periods)
    broken = errors.copy()
    broken[-2] = np.nan
    with pytest.raises(WaveformError):
        loop.lock_rule(broken, codes, periods)
    with pytest.raises(WaveformError):
        loop.lock_rule(errors, codes, periods[:-5])


def test_period_checks_known_steps():
    # the step to 10 follows a step the other way and is left out, though it lengthened the period
    codes = [10, 11, 11, 9, 10, 12, 12, 13]
    periods = [4.0, 3.9, 3.9, 4.1, 4.2, 4.3, 4.3, 4.2]
    assert loop.period_checks(codes, periods) == (3, 1)
    assert loop.period_checks(codes, np.array(periods[:-1])) == (2, 1)


def test_period_checks_skip_a_band_change():
    codes = [10, 11, 12, 13, 14, 15]
    periods = [4.0, 3.9, 3.8, 4.3, 4.2, 4.1]
    assert loop.period_checks(codes, periods) == (4, 1)
    assert loop.period_checks(codes, periods, band=[16, 16, 16, 15, 15, 15]) == (2, 0)


def test_period_checks_garbled_input_fails():
    codes = [10, 11, 12, 13, 14]
    periods = [4.0, 3.9, 3.8, 3.7]
    with pytest.raises(WaveformError):
        loop.period_checks(codes, periods[:-1])
    with pytest.raises(WaveformError):
        loop.period_checks(codes, [4.0, 3.9, np.nan, 3.7])
    with pytest.raises(WaveformError):
        loop.period_checks([10, 11, np.nan, 13, 14], periods)
    with pytest.raises(WaveformError):
        loop.period_checks(codes, periods, band=[16, 16, 16, 16])


def test_lock_rule_counts_code_moves_over_the_whole_run():
    # the code rests through the judged cycles while the integral catches up
    errors = np.array([0.0, 2.8, 5.6, 2.8, 0.0, -2.8, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0, 1.4, 1.8])
    codes = np.array([140, 141, 142, 141, 140, 140, 140, 140, 140, 140, 140, 140, 140, 140])
    periods = REF_PERIOD - LSB_PS * 1e-12 * (codes - CENTRE)
    parts = loop.lock_rule(errors, codes, periods)
    assert parts["locked"], parts
    # the first step and the drop right after the rise are not checked
    assert parts["code_moves"] == 4 and parts["period_checks"] == 2


def test_feedback_periods_from_errors():
    ref = np.array([0.0, 4e-9, 8e-9])
    assert loop.feedback_periods(ref, [1e-12, 3e-12, 0.0]) == pytest.approx([4.002e-9, 3.997e-9])


# ==============================================================================
# Code latency
# ==============================================================================
# The new code lands LATENCY_SHARE DCO periods into the feedback period, so
# period k runs that share at the word of cycle k - 1 and the rest at the word
# of cycle k. The DCO period moves WORD_PS for each code of the word.

MODULUS = 26
LATENCY_SHARE = 1.3
DCO_PS = REF_PERIOD * 1e12 / MODULUS
WORD_PS = 0.026
SAWTOOTH = [4, 5, -4, -5]


def latency_record(words, sense=1.0, start_ps=-2.0):
    """Errors (ps) and feedback periods (s) of a DCO with the code's latency; sense -1 swaps its sign."""
    dco = DCO_PS - sense * WORD_PS * np.asarray(words, dtype=float)
    periods = np.concatenate([[MODULUS * dco[0]], LATENCY_SHARE * dco[:-1] + (MODULUS - LATENCY_SHARE) * dco[1:]])
    errors = start_ps + np.concatenate([[0.0], np.cumsum(periods - REF_PERIOD * 1e12)[:-1]])
    return errors, periods * 1e-12


# A limit cycle, a rest, a nudge of six fine codes (24 in the word), a drop of
# one, and the pull back, then the limit cycle again
NUDGE_WORDS = SAWTOOTH * 2 + [0, 0, 24, 23, 23, 23, -23, -24, -23, -23] + SAWTOOTH * 4
DROP_CYCLE = 11


def test_drop_after_a_nudge_passes_with_the_latency():
    words = np.array(NUDGE_WORDS)
    errors, periods = latency_record(words)
    assert words[DROP_CYCLE] - words[DROP_CYCLE - 1] == -1 and errors[DROP_CYCLE] < -10.0
    # the share of the nudge shortens the drop's period, which adjacent periods alone read as a wrong step
    assert periods[DROP_CYCLE] < periods[DROP_CYCLE - 1]
    parts = loop.lock_rule(errors, words, periods)
    assert parts["locked"], parts
    assert parts["period_errors"] == 0 and parts["period_checks"] == 15


def test_drop_after_a_nudge_with_the_dco_swapped_fails():
    words = np.array(NUDGE_WORDS)
    errors, periods = latency_record(words, sense=-1.0)
    parts = loop.lock_rule(errors, words, periods)
    assert not parts["locked"]
    assert parts["period_errors"] == parts["period_checks"] == 15


def test_word_moving_every_cycle_keeps_enough_checks():
    # the coarse tracking gear's sawtooth: every step either follows one the same way or is left out
    words = np.array(SAWTOOTH * 6)
    errors, periods = latency_record(words)
    parts = loop.lock_rule(errors, words, periods)
    assert parts["locked"], parts
    assert parts["period_checks"] == 11 >= loop.LOCK_PERIOD_CHECKS and parts["period_errors"] == 0
    errors, periods = latency_record(words, sense=-1.0)
    parts = loop.lock_rule(errors, words, periods)
    assert not parts["locked"] and parts["period_errors"] == parts["period_checks"] == 11


@pytest.mark.parametrize("change", ["period", "word", "short"])
def test_latency_record_garbled_fails(change):
    words = np.array(NUDGE_WORDS, dtype=float)
    errors, periods = latency_record(words)
    if change == "period":
        periods[DROP_CYCLE] = np.nan
    elif change == "word":
        words[DROP_CYCLE] = np.nan
    else:
        periods = periods[:-3]
    with pytest.raises(WaveformError):
        loop.lock_rule(errors, words, periods)


# ==============================================================================
# Static error
# ==============================================================================
# A limit cycle of six cycles about an offset, with decisions taken against
# zero. Over whole periods its mean is the offset; a window cut mid-period
# would not be.

CYCLE_PS = [0.5, 1.5, 0.5, -0.5, -1.5, -0.5]


def limit_record(offset, periods=4, lead=(0.0, -0.5)):
    shape = np.array(list(lead) + CYCLE_PS * periods)
    error = shape + offset
    return error, (shape > 0).astype(int)


@pytest.mark.parametrize("offset", [2.0, -3.0])
def test_static_error_is_the_offset_of_the_limit_cycle(offset):
    error, late = limit_record(offset)
    mean, span, periods = loop.static_error(error, late)
    assert mean == pytest.approx(offset)
    assert periods == 3 and span[1] - span[0] == 18


def test_static_error_leaves_out_the_part_period_before_and_after():
    error, late = limit_record(0.0)
    error[:2] = 40.0
    error[-3:] = -40.0
    assert loop.static_error(error, late)[0] == pytest.approx(0.0)


def test_static_error_keeps_to_its_window():
    error, late = limit_record(1.0, periods=6)
    error[20:] -= 8.0
    mean, span, _ = loop.static_error(error, late, 0, 20)
    assert mean == pytest.approx(1.0) and span[1] <= 20


def test_static_error_needs_a_whole_period():
    error, late = limit_record(0.0, periods=1)
    with pytest.raises(WaveformError):
        loop.static_error(error, late)


@pytest.mark.parametrize("change", ["nan", "decision", "length", "window"])
def test_static_error_garbled_input_fails(change):
    error, late = limit_record(0.0)
    window = (0, error.size)
    if change == "nan":
        error[5] = np.nan
    elif change == "decision":
        late[5] = 2
    elif change == "length":
        late = late[:-1]
    else:
        window = (3, error.size + 1)
    with pytest.raises(WaveformError):
        loop.static_error(error, late, *window)


# ==============================================================================
# Step response agreement
# ==============================================================================
# A clean pull-in from a 30 ps step at cycle 2, then a limit cycle whose every
# four-cycle stretch has a mean of zero.

STEP_PS = 30.0
STEP_CYCLE = 2
PULL_IN = [0.0, 0.0, -30.0, -30.0, -24.0, -15.0, -6.0]
LIMIT = [1.0, 2.0, -1.0, -2.0] * 4


def step_record():
    return np.array(PULL_IN + LIMIT)


def mismatch(first, second, step_cycle=STEP_CYCLE, step_ps=STEP_PS, balance_ps=0.0):
    """step_mismatch with each record's decisions taken against a balance point."""
    decisions = tuple((np.asarray(record) > balance_ps).astype(int) for record in (first, second))
    return loop.step_mismatch(first, second, step_cycle, step_ps, decisions)


def test_identical_responses_agree():
    record = step_record()
    result = mismatch(record, record)
    assert result["mismatch_pct"] == 0.0
    assert result["window"] == (STEP_CYCLE, len(PULL_IN) + 2)
    assert result["flips_transistor"] == result["flips_model"] == (len(PULL_IN), len(PULL_IN) + 2)


def test_response_scaled_by_one_and_a_half():
    record = step_record()
    result = mismatch(record, 1.5 * record)
    assert result["mismatch_pct"] == pytest.approx(50.0)


def test_response_one_cycle_late():
    record = step_record()
    late = np.concatenate([record[:1], record[:-1]])
    result = mismatch(record, late)
    assert result["mismatch_pct"] == pytest.approx(100.0)
    assert result["window"] == (STEP_CYCLE, len(PULL_IN) + 3)


def test_swapped_sign_is_caught():
    # a record whose step cycle decides late under a late reference step fails
    record = step_record()
    with pytest.raises(WaveformError):
        mismatch(record, -record)
    with pytest.raises(WaveformError):
        mismatch(record, record, step_ps=-STEP_PS)


def test_slower_response_sets_the_window_in_both_orders():
    fast = step_record()
    slow = np.array([0.0, 0.0, -30.0, -30.0, -27.0, -21.0, -15.0, -9.0, -3.0] + LIMIT[:-2])
    for first, second in ((fast, slow), (slow, fast)):
        result = mismatch(first, second)
        assert result["window"] == (STEP_CYCLE, 11)
        # largest gap in the pull-in, at cycle 6: -6 against -15 ps
        assert result["mismatch_pct"] == pytest.approx(9.0 / 30 * 100)


def test_records_that_start_apart_fail():
    record = step_record()
    with pytest.raises(WaveformError):
        mismatch(record, record + 4.0)


def test_return_in_the_last_cycle_is_judged():
    # early in cycle 18, late in 19 and 20, early again in 21, the last
    record = step_record()[:-1]
    assert mismatch(record, record, step_cycle=18)["window"] == (18, 21)
    # late in cycle 20 and early in 21, with no second flip before the end
    with pytest.raises(WaveformError):
        mismatch(record, record, step_cycle=20, step_ps=-STEP_PS)


def test_step_mismatch_garbled_input_fails():
    record = step_record()
    with pytest.raises(WaveformError):
        mismatch(record, record[:-1])
    broken = record.copy()
    broken[5] = np.nan
    with pytest.raises(WaveformError):
        mismatch(record, broken)
    with pytest.raises(WaveformError):
        mismatch(record, record, step_ps=0.0)
    with pytest.raises(WaveformError):
        mismatch(record, record, step_cycle=0)
    with pytest.raises(WaveformError):
        mismatch(record, record, step_cycle=len(record) - 1)
    runaway = np.concatenate([record[:3], -30.0 - 5.0 * np.arange(len(record) - 3)])
    with pytest.raises(WaveformError):
        mismatch(runaway, runaway)


def test_tracking_loop_step_agrees_with_itself_and_not_with_a_slower_gain():
    errors, _, _ = tracking_loop(cycles=40, step_ps=STEP_PS, step_cycle=STEP_CYCLE)
    slower, _, _ = tracking_loop(cycles=40, lsb_ps=LSB_PS * 0.6, step_ps=STEP_PS, step_cycle=STEP_CYCLE)
    assert mismatch(errors, errors, balance_ps=2.0)["mismatch_pct"] == 0.0
    assert mismatch(errors, slower, balance_ps=2.0)["mismatch_pct"] > 20.0


def test_start_request_follows_a_model_that_moves_half_as_far():
    def miss(request):
        return 0.5 * (request - 3.0)

    tried = [(0.0, miss(0.0))]
    tried.append((loop.next_start_request(tried), miss(loop.next_start_request(tried))))
    assert tried[1][0] == pytest.approx(1.5)
    assert loop.next_start_request(tried) == pytest.approx(3.0)


def test_start_request_slope_is_bounded():
    tried = [(0.0, -1.0), (1.0, -1.0 + 1e-6)]
    assert loop.next_start_request(tried) == pytest.approx(1.0 + (1.0 - 1e-6) / 0.25)


# A start 3 ps above the balance point: the error never climbs back to the
# error before the step, but the decision flips when the step is pulled in.
OFFSET_START = [3.0, 3.0, -9.0, -9.0, -6.0, -3.0, 0.5, 2.0, -1.0, -2.0, 1.0, 2.0]
OFFSET_LATE = [1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1]


def test_decision_flip_ends_the_pull_in():
    errors = np.array(OFFSET_START)
    decisions = (np.array(OFFSET_LATE), np.array(OFFSET_LATE))
    assert np.all(errors[STEP_CYCLE:] < errors[STEP_CYCLE - 1])
    result = loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, decisions)
    assert result["recovery_transistor"] == result["recovery_model"] == 6
    assert result["flips_transistor"] == result["flips_model"] == (6, 8)
    assert result["window"] == (STEP_CYCLE, 8)
    assert result["mismatch_pct"] == 0.0


def test_later_decision_flip_sets_the_window_in_both_orders():
    errors = np.array(OFFSET_START)
    slower = np.array([3.0, 3.0, -9.0, -9.0, -7.5, -6.0, -4.5, -3.0, 0.5, 2.0, -1.0, -2.0])
    slower_late = np.array([1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0])
    late = np.array(OFFSET_LATE)
    for first, second in (((errors, late), (slower, slower_late)), ((slower, slower_late), (errors, late))):
        result = loop.step_mismatch(first[0], second[0], STEP_CYCLE, 12.0, (first[1], second[1]))
        assert result["window"] == (STEP_CYCLE, 10)
        # largest gap in the pull-in, at cycle 5: -3 against -6 ps
        assert result["mismatch_pct"] == pytest.approx(3.0 / 12.0 * 100)


def test_garbled_decisions_fail():
    errors = np.array(OFFSET_START)
    late = np.array(OFFSET_LATE)
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (late, late[:-1]))
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (late, 2 * late))
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (late,))
    never = np.array([1, 1] + [0] * 10)
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (never, never))
    missing = late.astype(float)
    missing[7] = np.nan
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (late, missing))
    with pytest.raises(WaveformError):
        loop.step_mismatch(errors, errors, STEP_CYCLE, 12.0, (late, np.where(late == 1, 0.5, 0.0)))


# ==============================================================================
# Step agreement through the overshoot
# ==============================================================================
# The transistor record pulls in at cycle 7 and overshoots until cycle 10.
# The records below agree with it through the pull-in and part after it.

RETURN = [0.0, 0.0, -30.0, -30.0, -22.0, -12.0, -3.0, 3.0, 6.0, 4.0, -1.0, -2.0, 1.0, 2.0, -1.0, -2.0, 1.0, 2.0]
FURTHER = [0.0, 0.0, -30.0, -30.0, -22.0, -12.0, -3.0, 3.0, 14.0, 10.0, 4.0, -1.0, -2.0, 1.0, 2.0, -1.0, -2.0, 1.0]
LATER = [0.0, 0.0, -30.0, -30.0, -22.0, -12.0, -3.0, 3.0, 6.0, 4.0, 2.0, -1.0, -2.0, 1.0, 2.0, -1.0, -2.0, 1.0]
STAYS = [0.0, 0.0, -30.0, -30.0, -22.0, -12.0, -3.0, 3.0, 8.0, 10.0, 11.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0]


def overshoot_pair(other, sense):
    """The transistor and the other record for a late (sense 1) or early (-1) reference step."""
    return sense * np.array(RETURN), sense * np.array(other), sense * STEP_PS


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_overshoot_further_is_caught_in_both_orders(sense):
    transistor, model, step_ps = overshoot_pair(FURTHER, sense)
    for first, second in ((transistor, model), (model, transistor)):
        result = mismatch(first, second, step_ps=step_ps)
        assert result["window"] == (STEP_CYCLE, 11)
        assert result["mismatch_pct"] == pytest.approx(8.0 / 30.0 * 100)
        assert result["jump_transistor"] == pytest.approx(1.0) and result["jump_model"] == pytest.approx(1.0)
    result = mismatch(transistor, model, step_ps=step_ps)
    assert result["flips_transistor"] == (7, 10) and result["flips_model"] == (7, 11)
    # up to the first flip the two agree exactly
    assert np.all(result["transistor"][:8] == result["model"][:8])


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_return_one_cycle_later_sets_the_window_in_both_orders(sense):
    transistor, model, step_ps = overshoot_pair(LATER, sense)
    for first, second in ((transistor, model), (model, transistor)):
        result = mismatch(first, second, step_ps=step_ps)
        assert result["window"] == (STEP_CYCLE, 11)
        assert result["mismatch_pct"] == pytest.approx(3.0 / 30.0 * 100)
    assert mismatch(transistor, transistor, step_ps=step_ps)["window"] == (STEP_CYCLE, 10)


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_record_that_never_returns_runs_the_window_to_the_end(sense):
    transistor, model, step_ps = overshoot_pair(STAYS, sense)
    for first, second in ((transistor, model), (model, transistor)):
        result = mismatch(first, second, step_ps=step_ps)
        assert result["window"] == (STEP_CYCLE, len(RETURN) - 1)
        assert result["mismatch_pct"] == pytest.approx(14.0 / 30.0 * 100)
    assert mismatch(transistor, model, step_ps=step_ps)["flips_model"] == (7, None)
    with pytest.raises(WaveformError):
        mismatch(model, model, step_ps=step_ps)


# The model crosses the balance just after the transistors and flips a
# cycle later, then overshoots by the same move from its own flip.
ONE_LATER = [0.0, 0.0, -30.0, -30.0, -22.0, -12.0, -3.0, -0.2, 5.8, 8.8, 6.8, 1.8, -1.0, -2.0, 1.0, 2.0, -1.0, -2.0]


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_overshoot_taken_from_each_flip_in_both_orders(sense):
    transistor, model, step_ps = overshoot_pair(ONE_LATER, sense)
    for first, second in ((transistor, model), (model, transistor)):
        result = mismatch(first, second, step_ps=step_ps)
        # pull-in to cycle 6 agrees; from the flips the errors move by 0, 3, 1, -4, -5 and
        # 0, 3, 1, -4, -6.8 ps, where cycle by cycle they would differ by up to 7.8 ps
        assert result["pull_in_pct"] == 0.0
        assert result["overshoot_pct"] == pytest.approx(1.8 / 30.0 * 100)
        assert result["mismatch_pct"] == pytest.approx(1.8 / 30.0 * 100)
    result = mismatch(transistor, model, step_ps=step_ps)
    assert result["flips_transistor"] == (7, 10) and result["flips_model"] == (8, 12)
    assert result["span"] == 4 and result["window"] == (STEP_CYCLE, 12)


def test_same_overshoot_from_a_flip_one_cycle_later_agrees():
    transistor = np.array(RETURN)
    shifted = np.concatenate([RETURN[:7], [-0.4], RETURN[7:-1]])
    result = mismatch(transistor, shifted)
    assert result["flips_model"][0] == 8
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["pull_in_pct"] == 0.0
