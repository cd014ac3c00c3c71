# ------------------------------------------------------------------------------
# tests/test_model_fits.py    band table, fine shape, divider and start timing
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import model, model_deck, model_fits, model_run
from bbpll.behaviour import FitError


def known_table():
    bands = np.arange(32)
    f_lo = 2.2e9 * (1 + 0.12 * bands - 0.0017 * bands ** 2)
    return dict(f_lo=list(f_lo), f_hi=list(f_lo * (1.21 - 0.002 * bands)),
                curve=[-0.36, 0.2, -0.08], bend=[-0.18, 0.17, -0.09])


def table_points(table, codes=(64, 128, 192), bands=(0, 16, 31)):
    points = [(b, f, float(model_deck.table_frequency(table, b, f))) for b in range(32) for f in (0, 255)]
    points += [(b, f, float(model_deck.table_frequency(table, b, f))) for b in bands for f in codes]
    return points


# ==============================================================================
# Band table
# ==============================================================================

def test_table_recovers_known_ends_and_shape():
    table = known_table()
    fit = model_fits.fit_dco_table(table_points(table))
    assert fit["f_lo"] == pytest.approx(table["f_lo"], rel=1e-12)
    assert fit["f_hi"] == pytest.approx(table["f_hi"], rel=1e-12)
    assert fit["curve"] == pytest.approx(table["curve"], abs=1e-9)
    assert fit["bend"] == pytest.approx(table["bend"], abs=1e-9)
    assert fit["fine_max_error"] < 1e-12


def test_table_band_steps_are_not_geometric():
    # steps from 12% at band 0 to 1.5% at band 31 must come back band by band
    steps = np.linspace(0.12, 0.015, 31)
    f_lo = 2.2e9 * np.concatenate([[1.0], np.cumprod(1 + steps)])
    table = dict(f_lo=list(f_lo), f_hi=list(f_lo * 1.2), curve=[0, 0, 0], bend=[0, 0, 0])
    fit = model_fits.fit_dco_table(table_points(table))
    model = model_deck.table_frequency(fit, np.arange(32), np.zeros(32))
    assert np.diff(model) / model[:-1] == pytest.approx(steps, rel=1e-9)


def test_table_frequency_at_fine_ends_and_middle():
    table = known_table()
    assert model_deck.table_frequency(table, 7, 0) == pytest.approx(table["f_lo"][7], rel=1e-12)
    assert model_deck.table_frequency(table, 31, 255) == pytest.approx(table["f_hi"][31], rel=1e-12)
    flat = dict(table, curve=[0, 0, 0], bend=[0, 0, 0])
    middle = math.sqrt(table["f_lo"][20] * table["f_hi"][20]) * (table["f_hi"][20] / table["f_lo"][20]) ** (0.5 / 255)
    assert model_deck.table_frequency(flat, 20, 128) == pytest.approx(middle, rel=1e-12)


# ==============================================================================
# Fine bit weights from the held codes of a run
# ==============================================================================

def test_code_frequencies_from_slews_of_held_codes():
    # 26 DCO periods of 153.94 ps at fine 143 and 153.85 ps at fine 144
    period, modulus = 4e-9, 26
    fine = np.array([144, 144, 143, 143, 143, 143, 144, 144, 144])
    slew = {143: 26 * 153.94e-12 - period, 144: 26 * 153.85e-12 - period}
    error = [2e-12, -28e-12]
    for k in range(1, fine.size - 1):
        error.append(error[-1] + slew[int(fine[k])])
    # the cycle of a code change runs part of its time at the old code
    error = np.array(error)
    error[3:] += 1e-12
    held = model_fits.code_frequencies(error, fine, modulus, period, skip=(1,))
    assert held[143][0] == pytest.approx(1 / 153.94e-12, rel=1e-9)
    assert held[144][0] == pytest.approx(1 / 153.85e-12, rel=1e-9)
    assert held[143][1] == 3 and held[144][1] == 2


def test_code_frequencies_skip_the_step_and_refuse_garbled_records():
    fine = np.full(4, 143)
    error = np.array([0.0, -30e-12, -28e-12, -26e-12])
    held = model_fits.code_frequencies(error, fine, 26, 4e-9, skip=(2,))
    assert held[143][1] == 1
    assert held[143][0] == pytest.approx(26 / (4e-9 + 2e-12), rel=1e-12)
    with pytest.raises(FitError):
        model_fits.code_frequencies(error[:3], fine, 26, 4e-9)
    with pytest.raises(FitError):
        model_fits.code_frequencies([0.0, np.nan, 1e-12], [1, 1, 1], 26, 4e-9)
    with pytest.raises(FitError):
        model_fits.code_frequencies([0.0, 1e-12, 2e-12], [1, 2, 3], 26, 4e-9)


def test_fine_weights_recover_a_doubled_bit():
    table = known_table()
    weighted = dict(table, weights=[2.0, 1, 1, 1, 1, 1, 1, 1], fine_offset=-1.0)
    codes = (142, 143)
    held = {code: (float(model_deck.table_frequency(weighted, 16, code)), 4) for code in codes}
    weights, offset, miss, _ = model_fits.fine_weights(held, table, 16)
    assert weights[0] == pytest.approx(2.0, abs=1e-3)
    assert weights[1:] == [1.0] * 7
    assert miss < 1e-3
    fitted = dict(table, weights=weights, fine_offset=offset)
    for code in codes:
        assert model_deck.table_frequency(fitted, 16, code) == pytest.approx(held[code][0], rel=1e-8)


def test_fine_weights_of_a_binary_bank_are_one_and_a_carry_is_met():
    table = known_table()
    held = {code: (float(model_deck.table_frequency(table, 16, code)), 2) for code in (142, 143, 144, 145)}
    weights, offset, miss, _ = model_fits.fine_weights(held, table, 16)
    assert weights == pytest.approx([1.0] * 8, abs=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-4)
    # a short carry from 143 to 144, half a code, is met within the bits' freedom
    slow = dict(held)
    for code in (144, 145):
        slow[code] = (float(model_deck.table_frequency(dict(table, weights=[1.0] * 8, fine_offset=-0.5),
                                                        16, code)), 2)
    weights, offset, miss, _ = model_fits.fine_weights(slow, table, 16)
    fitted = dict(table, weights=weights, fine_offset=offset)
    step = model_deck.weighted_code(fitted, 144) - model_deck.weighted_code(fitted, 143)
    assert step == pytest.approx(0.5, abs=1e-3)
    assert miss < 1e-3


def test_code_frequencies_key_fine_and_tracking_pairs():
    fine = np.array([143, 143, 143, 143, 143])
    track = np.array([8, 9, 9, 9, 10])
    error = np.array([0.0, -1e-12, -2e-12, -3e-12, -4e-12])
    held = model_fits.code_frequencies(error, fine, 26, 4e-9, track=track)
    assert set(held) == {(143, 9)}
    assert held[(143, 9)][1] == 2
    with pytest.raises(FitError):
        model_fits.code_frequencies(error, fine, 26, 4e-9, track=track[:4])


def test_fine_weights_recover_the_tracking_weight():
    table = known_table()
    true = dict(table, weights=[1.0] * 8, fine_offset=0.0, track_weight=0.3)
    pairs = [(143, 6), (143, 9), (143, 12), (144, 7), (144, 10)]
    held = {pair: (float(model_deck.table_frequency(true, 16, pair[0], pair[1])), 3) for pair in pairs}
    weights, offset, miss, track_weight = model_fits.fine_weights(held, table, 16)
    assert track_weight == pytest.approx(0.3, abs=1e-3)
    assert miss < 1e-3
    # one tracking code only: the weight stays at the design's quarter
    single = {(143, 9): held[(143, 9)], (144, 9): (float(model_deck.table_frequency(true, 16, 144, 9)), 3)}
    assert model_fits.fine_weights(single, table, 16)[3] == 0.25
    with pytest.raises(FitError):
        model_fits.fine_weights({(143, 16): held[(143, 9)]}, table, 16)


def test_fine_weights_refuse_codes_outside_the_band():
    table = known_table()
    with pytest.raises(FitError):
        model_fits.fine_weights({143: (1e12, 1)}, table, 16)
    with pytest.raises(FitError):
        model_fits.fine_weights({}, table, 16)


def test_weighted_code_needs_whole_codes():
    table = dict(known_table(), weights=[1.0] * 8, fine_offset=0.0)
    with pytest.raises(model_deck.ModelError):
        model_deck.weighted_code(table, 143.5)
    assert model_deck.weighted_code(table, 143) == 143.0


def test_table_with_two_fine_bands_fits_a_line():
    table = dict(known_table(), curve=[-0.3, 0.1, 0.0], bend=[0.0, 0.0, 0.0])
    fit = model_fits.fit_dco_table(table_points(table, codes=(128,), bands=(0, 31)))
    assert fit["curve"] == pytest.approx([-0.3, 0.1, 0.0], abs=1e-9)
    assert fit["bend"] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("damage", ["drop_band", "swap_ends", "nan", "negative", "code", "text"])
def test_table_refuses_garbled_points(damage):
    points = table_points(known_table())
    if damage == "drop_band":
        points = [p for p in points if p[0] != 9]
    elif damage == "swap_ends":
        points = [(b, 255 - f, q) if b == 4 and f in (0, 255) else (b, f, q) for b, f, q in points]
    elif damage == "nan":
        points[3] = (points[3][0], points[3][1], float("nan"))
    elif damage == "negative":
        points[5] = (points[5][0], points[5][1], -1e9)
    elif damage == "code":
        points[0] = (32, 0, 1e9)
    else:
        points[0] = ("band", 0, 1e9)
    with pytest.raises(FitError):
        model_fits.fit_dco_table(points)


def test_table_preset_stays_inside_the_fine_range():
    table = known_table()
    band, fine = model_fits.table_preset(table, 6.5e9)
    assert model_deck.table_frequency(table, band, fine) == pytest.approx(6.5e9, rel=1e-3)
    assert 40 <= fine <= 215
    with pytest.raises(FitError):
        model_fits.table_preset(table, 40e9)


# ==============================================================================
# Divider and detector timing in the deck
# ==============================================================================

def fits_for_divider(sync=1):
    return dict(dco=known_table(), detector=dict(balance=0.4e-12, resolve=40e-12),
                divider={13: dict(delay=195e-12, duty=9 / 13, modulus=13, sync=sync),
                         26: dict(delay=130e-12, duty=16 / 26, modulus=26, sync=sync)})


@pytest.mark.parametrize("modulus, lows", [(13, (6, 2)), (15, (6, 2)), (16, (10, 10)), (26, (10, 10))])
def test_divider_keeps_low_times_in_dco_periods(modulus, lows):
    period = 1 / (modulus * 250e6)
    fits = fits_for_divider()
    fits["divider"][13].update(high_first=7.03, high_second=11.03)
    fits["divider"][26]["duty"] = 1 - 9.9 / 26
    delays = model_deck.divider_delays(fits, modulus, period)
    assert (delays["low"], delays["low_second"]) == lows
    fraction = (delays["rise_delay"] - delays["fall_delay"]) / period
    expected = -0.03 if modulus < 16 else -0.1
    assert fraction == pytest.approx(expected, abs=1e-9)
    # the rise keeps its place, so a restart moves no edge by whole periods
    assert delays["rise_delay"] < period


def test_divider_rise_delay_removes_the_model_lags():
    fits = fits_for_divider()
    period = 1 / 6.5e9
    rise = model_deck.divider_delays(fits, 26, period)["rise_delay"]
    total = rise + model_deck.CLOCK_LAG + model_deck.DIVIDER_LAG + model_deck.EDGE / 2
    assert total == pytest.approx(130e-12, abs=1e-16)


def test_detector_samples_at_balance_less_half_the_div_edge():
    edges = model.reference_edges(4)
    text = model_deck.sample_table(edges, 0.4e-12 - 10e-12)
    rows = [line.split() for line in text.strip().split("\n")]
    rises = [float(time) for time, state in rows if state == "1s"]
    assert rises == pytest.approx(list(edges - 9.6e-12), abs=1e-18)
    assert rows[0] == ["0.000000000e+00", "0s"]


def test_start_timing_places_the_first_feedback_edge():
    fits = fits_for_divider()
    corner = dict(rscale=1.0, cscale=1.0, wire=1)
    edges = model.reference_edges(20)
    for error in (-1.5e-9, -300e-12, 0.0, 250e-12, 1.9e-9):
        start = model_run.start_timing(corner, fits, 26, edges, 16, 150, error)
        period = 1 / start["frequency"]
        assert 0 <= start["phase0"] < 1
        # the DCO edge that launches the first feedback edge, N after the first
        # one past the release with the restart synchroniser
        first = math.ceil((start["release"] - start["t_start"]) * start["frequency"] + start["phase0"])
        launch = start["t_start"] + (first + 26 - start["phase0"]) * period
        rise = model_deck.divider_delays(fits, 26, period)["rise_delay"]
        crossing = launch + model_deck.CLOCK_LAG + model_deck.DIVIDER_LAG + rise + model_deck.EDGE / 2
        lag = model_deck.reference_lag(corner)
        assert crossing - edges[model.START_CYCLE] - lag == pytest.approx(error, abs=1e-16)
        assert edges[model.START_CYCLE - 2] < start["release"] < edges[model.START_CYCLE]


def test_divider_model_needs_the_restart_synchroniser():
    assert model_deck.restart_sync(fits_for_divider(1)) == 1
    with pytest.raises(model.ModelError):
        model_deck.restart_sync(fits_for_divider(0))


def test_release_edges_known_answer():
    period = 1 / 3.25e9
    ticks = 0.3e-9 + period * np.arange(40)
    release = ticks[5] + 0.4 * period
    first_rise = ticks[5 + 14] + 195e-12
    edges = model_fits.release_edges(ticks, release, first_rise, 195e-12, period)
    assert edges["count"] == 14 and edges["position"] == pytest.approx(0.4)
    with pytest.raises(FitError):
        model_fits.release_edges(ticks, release, first_rise + 0.5 * period, 195e-12, period)
    with pytest.raises(FitError):
        model_fits.release_edges(ticks, 0.1e-9, first_rise, 195e-12, period)


# ==============================================================================
# Register table
# ==============================================================================

def test_register_table_writes_reset_and_hold():
    edges = model.reference_edges(12)
    text = model_deck.register_table(edges, [(2, 1, 26), (3, 0, 0x11)], release=30e-9)
    rows = [line.split() for line in text.strip().split("\n")]
    assert rows[0][0] == "0.000000000e+00" and rows[0][1] == "0s" and rows[0][-1] == "1s"
    write = next(row for row in rows if row[2] == "1s" and row[3:7] == ["0s", "0s", "0s", "1s"])
    assert float(write[0]) == pytest.approx(edges[2] - 2e-9)
    assert "".join(bit[0] for bit in write[7:23]) == format(26, "016b")
    assert rows[-1][-1] == "0s" and float(rows[-1][0]) == pytest.approx(30e-9)
    with pytest.raises(model.ModelError):
        model_deck.register_table(edges, [(2, 1, 26), (2, 0, 1)])
    with pytest.raises(model.ModelError):
        model_deck.register_table(edges, [(1, 1, 26)])
    with pytest.raises(model.ModelError):
        model_deck.register_table(edges, [(3, 16, 1)])


def test_reference_edges_refuse_bad_lists():
    with pytest.raises(model.ModelError):
        model_deck.check_edges([1e-9])
    with pytest.raises(model.ModelError):
        model_deck.check_edges([1e-9, 1.01e-9, 5e-9])
    with pytest.raises(model.ModelError):
        model_deck.check_edges([1e-9, float("nan")])


# ==============================================================================
# Detector balance point on a known detector
# ==============================================================================

def fake_detector(balances, driver, resolve, previous_flipped=False, previous_reach=None):
    """A spice.run stand-in: late when the pin skew (source skew plus the
    driver delay) exceeds the balance point of the previous decision's
    history. previous_flipped gives the previous decision the other way,
    and previous_reach does so for a previous div nearer its zero."""
    def run(text, folder, name, tstop=None, minutes=5):
        skew = float(text.split("skew ", 1)[1].split(" ps", 1)[0]) * 1e-12
        history = text.split("after a ", 1)[1].split(" decision", 1)[0]
        pin = skew + driver
        late = pin > balances[history]
        near = previous_reach is not None and ("previous div 3 ps" in text)
        previous = (history == "late") != (previous_flipped or near)
        values = dict(t_ref=70e-12, t_div=70e-12 + pin, v_late=0.7 if late else 0.0, t_end=260e-12,
                      v_previous=0.7 if previous else 0.0)
        if "t_late" in text:
            if late == (history == "late"):
                raise model_fits.spice.SimulationError("decision: measure failed: ['t_late']")
            values["t_late"] = 70e-12 + resolve
        return dict(values=values, cpu_s=0.1, deck=None)
    return run


CORNER_TT = dict(vdd=0.7, rscale=1, cscale=1, wire=1, process="tt", temp=25)


def use_detector(monkeypatch, run):
    monkeypatch.setattr(model_fits.spice, "run", run)
    monkeypatch.setattr(model_fits.spice, "device_count", lambda text: 115)


@pytest.mark.parametrize("early, late", [(-0.24e-12, -0.54e-12), (-1.7e-12, 0.43e-12), (6.2e-12, -7.9e-12)])
def test_detector_fit_finds_known_balance_points_after_each_decision(monkeypatch, early, late):
    use_detector(monkeypatch, fake_detector(dict(early=early, late=late), 78e-12, 33e-12))
    fit = model_fits.fit_detector(CORNER_TT, "unused", netlist=__file__)
    assert fit["balance_early"] == pytest.approx(early, abs=model_fits.TOLERANCE)
    assert fit["balance_late"] == pytest.approx(late, abs=model_fits.TOLERANCE)
    assert fit["balance"] == pytest.approx(0.5 * (early + late), abs=model_fits.TOLERANCE)
    assert fit["resolve"] == pytest.approx(33e-12)


def test_detector_fit_fails_when_late_never_moves(monkeypatch):
    def stuck(text, folder, name, tstop=None, minutes=5):
        if "t_late" in text:
            raise model_fits.spice.SimulationError("decision: measure failed: ['t_late']")
        return fake_detector(dict(early=0.4e-12, late=0.4e-12), 78e-12, 30e-12)(text, folder, name)
    use_detector(monkeypatch, stuck)
    with pytest.raises(FitError):
        model_fits.fit_detector(CORNER_TT, "unused", netlist=__file__)


def test_detector_fit_fails_without_a_flip_in_its_bracket(monkeypatch):
    far = 2 * model_fits.WIDE_BRACKET
    use_detector(monkeypatch, fake_detector(dict(early=far, late=far), 78e-12, 30e-12))
    with pytest.raises(FitError):
        model_fits.fit_detector(CORNER_TT, "unused", netlist=__file__)


def test_detector_fit_fails_when_the_previous_decision_is_not_the_history(monkeypatch):
    use_detector(monkeypatch, fake_detector(dict(early=-0.5e-12, late=-0.8e-12), 78e-12, 30e-12,
                                            previous_flipped=True))
    with pytest.raises(FitError):
        model_fits.fit_detector(CORNER_TT, "unused", netlist=__file__)


def test_detector_fit_moves_the_previous_div_further_when_it_lands_on_the_wrong_side(monkeypatch):
    use_detector(monkeypatch, fake_detector(dict(early=-2.5e-12, late=-3.1e-12), 122e-12, 40e-12,
                                            previous_reach=True))
    fit = model_fits.fit_detector(CORNER_TT, "unused", netlist=__file__)
    assert fit["balance_early"] == pytest.approx(-2.5e-12, abs=model_fits.TOLERANCE)
    assert fit["balance_late"] == pytest.approx(-3.1e-12, abs=model_fits.TOLERANCE)
    assert fit["previous_skew_early"] == model_fits.PREVIOUS_SKEWS[1]
    assert fit["resolve"] == pytest.approx(40e-12)


def raw_rise(text):
    values = text.split("vraw rawsrc 0 pwl(", 1)[1].split(")", 1)[0].split()
    return float(values[2])


def test_detector_deck_puts_the_previous_div_on_the_side_of_its_history():
    late = model_fits.detector_deck(CORNER_TT, 0.0, __file__, "late", driver=60e-12)
    early = model_fits.detector_deck(CORNER_TT, 0.0, __file__, "early", driver=60e-12)
    assert raw_rise(late) - raw_rise(early) == pytest.approx(2 * model_fits.PREVIOUS_SKEWS[0], abs=1e-15)
    assert ".ic" not in late
    slower = model_fits.detector_deck(CORNER_TT, 0.0, __file__, "early", driver=80e-12)
    assert raw_rise(early) - raw_rise(slower) == pytest.approx(20e-12, abs=1e-15)
    with pytest.raises(FitError):
        model_fits.detector_deck(CORNER_TT, 0.0, __file__, "both")


def test_code_weights_recover_a_short_tracking_msb():
    # a bank whose bit 3 is 20% short: the step from track 7 to 8 is small
    table = known_table()
    true = dict(table, weights=[1.0] * 8, fine_offset=0.0, track_weight=0.24, track_bits=[1.0, 1.0, 1.0, 0.8])
    pairs = [(137, track) for track in range(4, 13)] + [(136, 8), (138, 8)]
    held = {pair: (float(model_deck.table_frequency(true, 16, pair[0], pair[1])), 1) for pair in pairs}
    fit = model_fits.code_weights(held, table, 16)
    assert fit["miss"] < 1e-3
    assert fit["track_bits"][3] / fit["track_bits"][0] == pytest.approx(0.8, abs=1e-3)
    fitted = dict(table, **{key: value for key, value in fit.items() if key != "miss"})
    for pair in pairs:
        assert model_deck.table_frequency(fitted, 16, *pair) == pytest.approx(held[pair][0], rel=1e-9)
    # one tracking weight cannot meet the short step, and misses by more
    assert model_fits.fine_weights(held, table, 16)[2] > 20 * fit["miss"]


def test_code_weights_without_tracking_bits_is_the_fine_weight_fit():
    table = known_table()
    true = dict(table, weights=[1.0] * 8, fine_offset=0.0, track_weight=0.3)
    pairs = [(143, 6), (143, 9), (143, 12), (144, 7), (144, 10)]
    held = {pair: (float(model_deck.table_frequency(true, 16, *pair)), 3) for pair in pairs}
    fit = model_fits.code_weights(held, table, 16, track_bits=False)
    assert "track_bits" not in fit
    assert (fit["weights"], fit["fine_offset"], fit["miss"], fit["track_weight"]) == \
        model_fits.fine_weights(held, table, 16)


def test_weighted_track_weights_each_bit():
    table = dict(known_table(), track_bits=[1.0, 2.0, 1.0, 0.5])
    assert model_deck.weighted_track(table, 7) == pytest.approx(1 + 4 + 4)
    assert model_deck.weighted_track(table, 8) == pytest.approx(4)
    assert model_deck.weighted_track(known_table(), 8) == 8
    with pytest.raises(model_deck.ModelError):
        model_deck.weighted_track(table, 7.5)


def test_centred_fine_moves_by_the_measured_miss_in_both_directions():
    table = known_table()
    base = float(model_deck.table_frequency(table, 16, 137))
    slope = float(model_deck.table_frequency(table, 16, 138)) - base
    assert model_fits.centred_fine(table, 16, 137, base - 2.2 * slope, base) == (16, 139)
    assert model_fits.centred_fine(table, 16, 137, base + 2.2 * slope, base) == (16, 135)
    assert model_fits.centred_fine(table, 16, 137, base, base) == (16, 137)


def test_centred_fine_refuses_a_move_past_the_bank():
    table = known_table()
    base = float(model_deck.table_frequency(table, 16, 250))
    slope = float(model_deck.table_frequency(table, 16, 251)) - base
    with pytest.raises(FitError):
        model_fits.centred_fine(table, 16, 250, base - 20 * slope, base)
    with pytest.raises(FitError):
        model_fits.centred_fine(table, 16, 250, float("nan"), base)
