# ------------------------------------------------------------------------------
# tests/test_divider.py    divider and retimer measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import divider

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
# Duty and restart
# ==============================================================================

def test_pulse_duty_known_pulse():
    period = 26 * PERIOD
    assert divider.pulse_duty([1e-9, 1e-9 + period], [1e-9 + 0.4 * period], period) == pytest.approx(0.4)


def test_pulse_duty_is_high_time_not_low_time():
    period = 26 * PERIOD
    duty = divider.pulse_duty([1e-9, 1e-9 + period], [0.5e-9, 1e-9 + 0.3 * period], period)
    assert duty == pytest.approx(0.3)


def test_pulse_duty_refuses_missing_or_swapped_edges():
    with pytest.raises(divider.DividerMeasureError):
        divider.pulse_duty([], [1e-9], 1e-9)
    with pytest.raises(divider.DividerMeasureError):
        divider.pulse_duty([1e-9], [0.5e-9], 1e-9)
    with pytest.raises(divider.DividerMeasureError):
        divider.pulse_duty([1e-9, 2e-9], [2.5e-9], 1e-9)


def test_first_period_duty_known_pulse():
    rises = [0.1e-9, 2.7e-9, 5.3e-9]
    falls = [1.4e-9, 4.0e-9]
    assert divider.first_period_duty(rises, falls, 0.0) == pytest.approx(0.5)
    assert divider.first_period_duty(rises, [1.14e-9, 4.0e-9], 0.0) == pytest.approx(0.4)


def test_first_period_duty_refuses_a_period_without_fall():
    with pytest.raises(divider.DividerMeasureError):
        divider.first_period_duty([0.1e-9, 2.7e-9], [3.0e-9], 0.0)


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

    def point(values, band, fine, folder, guess=4e9, netlist=None):
        calls.append((band, fine, guess))
        return dict(frequency=next(answers), power=1e-4, cpu_s=2.0, sim_s=1e-9, deck=None)

    return point


def test_top_band_drive_is_the_measured_top_band(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(divider.dco, "point", fake_points([10.30e9, 10.33e9], calls))
    frequency, cpu, simulated = divider.top_band_drive({}, tmp_path)
    assert frequency == pytest.approx(10.33e9)
    assert [call[:2] for call in calls] == [(31, 255), (31, 255)]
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
