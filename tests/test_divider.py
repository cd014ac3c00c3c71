# ------------------------------------------------------------------------------
# tests/test_divider.py    divider and retimer measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import divider, picks

PERIOD = 100e-12


def clock(cycles):
    return np.arange(cycles) * PERIOD


# ==============================================================================
# Counts
# ==============================================================================

def test_count_errors_clean_divide_by_13():
    outputs = 5e-12 + np.arange(4) * 13 * PERIOD
    assert divider.count_errors(clock(80), outputs, 13, 3) == 0


def test_count_errors_one_slipped_edge_breaks_two_intervals():
    outputs = 5e-12 + np.array([0, 13, 27, 39]) * PERIOD
    assert divider.count_errors(clock(80), outputs, 13, 3) == 2


def test_count_errors_wrong_modulus_is_counted():
    outputs = 5e-12 + np.arange(4) * 26 * PERIOD
    assert divider.count_errors(clock(120), outputs, 13, 3) == 3


def test_count_errors_missing_edges_count_as_errors():
    outputs = 5e-12 + np.arange(2) * 13 * PERIOD
    assert divider.count_errors(clock(80), outputs, 13, 3) == 2
    assert divider.count_errors(clock(80), [], 13, 3) == 3


def test_count_errors_refuses_garbled_input():
    with pytest.raises(divider.DividerMeasureError):
        divider.count_errors(clock(80), [0.0], 0, 3)
    with pytest.raises(divider.DividerMeasureError):
        divider.count_errors(clock(5), [0.0], 13, 3)


# ==============================================================================
# Period duty
# ==============================================================================

def divided(modulus, highs, start=1e-9):
    """Rising and falling edges of a divider output whose periods hold modulus
    clock periods and the given high times (clock periods), in turn."""
    rises = start + np.arange(len(highs) + 1) * modulus * PERIOD
    falls = rises[:-1] + np.asarray(highs) * PERIOD
    return rises, falls


def test_period_duties_known_periods():
    rises, falls = divided(13, [7.03, 11.03, 7.03, 11.03])
    duties = divider.period_duties(rises, falls, 4)
    assert duties == pytest.approx([7.03 / 13, 11.03 / 13, 7.03 / 13, 11.03 / 13])


def test_period_duties_is_high_time_not_low_time():
    rises, falls = divided(26, [7.8, 7.8])
    duties = divider.period_duties(rises, np.concatenate([[0.5e-9], falls]), 2)
    assert duties == pytest.approx([0.3, 0.3])


def test_period_duties_takes_only_the_periods_asked_for():
    rises, falls = divided(13, [7.0, 7.0, 7.0, 11.0])
    assert divider.period_duties(rises, falls, 3) == pytest.approx([7 / 13] * 3)


def test_period_duties_refuses_missing_or_extra_edges():
    rises, falls = divided(13, [7.0, 7.0, 7.0])
    with pytest.raises(divider.DividerMeasureError, match="3 whole output periods, 4 needed"):
        divider.period_duties(rises, falls, 4)
    with pytest.raises(divider.DividerMeasureError, match="period 2 holds 0"):
        divider.period_duties(rises, np.delete(falls, 1), 3)
    with pytest.raises(divider.DividerMeasureError, match="period 1 holds 2"):
        divider.period_duties(rises, np.sort(np.append(falls, rises[0] + 2 * PERIOD)), 3)
    with pytest.raises(divider.DividerMeasureError):
        divider.period_duties([], [], 1)
    with pytest.raises(divider.DividerMeasureError):
        divider.period_duties(rises, falls, 0)


# ==============================================================================
# Duty error
# ==============================================================================

DUTY_LIMIT = {"max": 15}


def test_alternating_duty_fails_the_row_that_its_first_period_passes():
    # At N = 13 the range extension once gave 54% and 85% in turn.
    rises, falls = divided(13, [7.03, 11.03, 7.03, 11.03])
    duties = {13: divider.period_duties(rises, falls, 4)}
    error, modulus, period = divider.duty_error(duties, 4)
    assert error * 100 == pytest.approx(100 * 11.03 / 13 - 50)
    assert (modulus, period) == (13, 2)
    assert not picks.meets(error * 100, DUTY_LIMIT)
    first = divider.period_duties(rises, falls, 1)
    assert picks.meets(picks.largest_distance(first, 0.5) * 100, DUTY_LIMIT)


def test_alternating_duty_fails_the_row_that_its_mean_passes():
    rises, falls = divided(13, [5.0, 9.0, 5.0, 9.0])
    duties = divider.period_duties(rises, falls, 4)
    assert picks.meets(abs(np.mean(duties) - 0.5) * 100, DUTY_LIMIT)
    error, _, _ = divider.duty_error({13: duties}, 4)
    assert error == pytest.approx(9 / 13 - 0.5)
    assert not picks.meets(error * 100, DUTY_LIMIT)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_error_worst_period_in_either_order(order):
    duties = {16: [0.375, 0.38, 0.37, 0.375][::order], 26: [0.62, 0.615, 0.615, 0.62][::order]}
    error, modulus, period = divider.duty_error(duties, 4)
    assert error == pytest.approx(0.13)
    assert modulus == 16
    assert period == (3 if order == 1 else 2)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_error_worst_modulus_in_either_order(order):
    items = [(13, [0.54, 0.54, 0.54, 0.54]), (14, [0.57, 0.36, 0.57, 0.57])][::order]
    error, modulus, period = divider.duty_error(dict(items), 4)
    assert error == pytest.approx(0.14)
    assert (modulus, period) == (14, 2)


def test_duty_error_low_side_wins_over_smaller_high_side():
    for values in ([0.36, 0.60, 0.60, 0.60], [0.60, 0.60, 0.60, 0.36]):
        assert divider.duty_error({20: values}, 4)[0] == pytest.approx(0.14)


def test_duty_error_refuses_missing_or_garbled_duties():
    with pytest.raises(divider.DividerMeasureError):
        divider.duty_error({}, 4)
    with pytest.raises(divider.DividerMeasureError, match="N = 14: 3 period duties"):
        divider.duty_error({13: [0.54] * 4, 14: [0.57] * 3}, 4)
    with pytest.raises(picks.PickError):
        divider.duty_error({13: [0.54, float("nan"), 0.54, 0.54]}, 4)
    with pytest.raises(picks.PickError):
        divider.duty_error({13: [0.54, None, 0.54, 0.54]}, 4)


# ==============================================================================
# Restart
# ==============================================================================

def test_restart_delay_subtracts_n_periods():
    release = 1e-9
    rises = [0.5e-9, release + 26 * PERIOD + 150e-12]
    assert divider.restart_delay(release, rises, 26, PERIOD) == pytest.approx(150e-12)


def test_restart_delay_refuses_no_edge_after_release():
    with pytest.raises(divider.DividerMeasureError):
        divider.restart_delay(1e-9, [0.5e-9], 26, PERIOD)


# ==============================================================================
# Retimer timing
# ==============================================================================

def test_sampling_margin_picks_nearest_transition():
    transitions = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD + 30e-12
    samples = np.array([0.5, 1.5, 2.5]) * PERIOD + 30e-12 + np.array([0, 20e-12, 0])
    assert divider.sampling_margin(transitions, samples, PERIOD) == pytest.approx(0.3)


def test_sampling_margin_worst_in_either_order():
    transitions = np.array([0.0, 1.0, 2.0]) * PERIOD
    early_first = np.array([0.2, 1.5]) * PERIOD
    late_first = np.array([0.5, 1.8]) * PERIOD
    assert divider.sampling_margin(transitions, early_first, PERIOD) == pytest.approx(0.2)
    assert divider.sampling_margin(transitions, late_first, PERIOD) == pytest.approx(0.2)


def test_sampling_margin_refuses_empty_input():
    with pytest.raises(divider.DividerMeasureError):
        divider.sampling_margin([], [1e-9], PERIOD)
    with pytest.raises(divider.DividerMeasureError):
        divider.sampling_margin([0.0, 1e-9], [2e-9], PERIOD)


def test_crossing_skew_takes_largest_magnitude_in_both_orders():
    true_edges = np.array([1e-9, 2e-9])
    late_second = true_edges + np.array([1e-12, -2e-12])
    late_first = true_edges + np.array([-2e-12, 1e-12])
    assert divider.crossing_skew(true_edges, late_second, 25e-12) == pytest.approx(2e-12)
    assert divider.crossing_skew(true_edges, late_first, 25e-12) == pytest.approx(2e-12)


def test_crossing_skew_refuses_unpaired_edge():
    with pytest.raises(divider.DividerMeasureError):
        divider.crossing_skew([1e-9, 2e-9], [1e-9], 25e-12)


# ==============================================================================
# Table
# ==============================================================================

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(q) i(vddd)\n 0 0 -1e-6\n 1e-12 0.7 -2e-6\n")
    table = divider.read_table(path)
    assert table["v(q)"][1] == pytest.approx(0.7)
    assert table["i(vddd)"][0] == pytest.approx(-1e-6)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(divider.DividerMeasureError):
        divider.read_table(tmp_path / "none.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(q)\n 0 0 0\n 1e-12 0.7\n")
    with pytest.raises(divider.DividerMeasureError):
        divider.read_table(path)
    path.write_text(" v(q) time\n 0 0\n 1 1\n")
    with pytest.raises(divider.DividerMeasureError):
        divider.read_table(path)


# ==============================================================================
# Drive from the oscillator's top band
# ==============================================================================

def fake_points(frequencies, calls):
    """Stand-in for dco.point that returns the given frequencies in turn."""
    answers = iter(frequencies)

    def point(values, band, fine, folder, guess=4e9, netlist=None, track=8, early=False):
        calls.append((band, fine, guess, track, early))
        return dict(frequency=next(answers), power=1e-4, cpu_s=2.0, sim_s=1e-9, deck=None)

    return point


def test_top_band_drive_is_the_measured_top_band(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(divider.dco, "point", fake_points([10.30e9, 10.33e9], calls))
    frequency, cpu, simulated = divider.top_band_drive({}, tmp_path)
    assert frequency == pytest.approx(10.33e9)
    assert [call[:2] for call in calls] == [(31, 255), (31, 255)]
    assert [call[3] for call in calls] == [15, 15]
    assert [call[4] for call in calls] == [True, True]
    assert calls[1][2] == pytest.approx(10.30e9)
    assert cpu == pytest.approx(4.0)
    assert simulated == pytest.approx(2e-9)


def test_top_band_drive_is_not_a_fixed_frequency(monkeypatch, tmp_path):
    # A divider that fails between 10.0 and 10.33 GHz must be driven at 10.33 GHz.
    for measured in (10.33e9, 7.081e9, 14.62e9):
        monkeypatch.setattr(divider.dco, "point", fake_points([measured, measured], []))
        assert divider.top_band_drive({}, tmp_path)[0] == pytest.approx(measured)


@pytest.mark.parametrize("measured", [float("nan"), 0.0, -1e9, None, "10e9", True])
def test_top_band_drive_refuses_a_garbled_run(monkeypatch, tmp_path, measured):
    monkeypatch.setattr(divider.dco, "point", fake_points([measured, measured], []))
    with pytest.raises(divider.DividerMeasureError):
        divider.top_band_drive({}, tmp_path)


def test_top_band_drive_needs_the_dco_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div23 vdda vss ck modin p rst ckout modout\n.ends\n")
    with pytest.raises(divider.DividerMeasureError, match="no dco subcircuit"):
        divider.top_band_drive({}, tmp_path, netlist)
    with pytest.raises(divider.DividerMeasureError):
        divider.top_band_drive({}, tmp_path, tmp_path / "none.spice")
