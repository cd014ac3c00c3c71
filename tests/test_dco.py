# ------------------------------------------------------------------------------
# tests/test_dco.py    band overlap, steps, pushing and DCO deck checks
# ------------------------------------------------------------------------------
import importlib.util
import json
import math
from pathlib import Path

import pytest

from bbpll import dco, spice


# ==============================================================================
# Band overlap
# ==============================================================================

def test_overlap_of_two_known_bands():
    low = [1.00e9, 1.08e9]
    high = [1.10e9, 1.20e9]
    # overlap 0.02 GHz over the narrower range of 0.10 GHz
    assert dco.overlaps_pct(low, high) == pytest.approx([20.0])


@pytest.mark.parametrize("low, high", [
    ([1.00e9, 1.15e9], [1.20e9, 1.25e9]),
    ([1.00e9, 1.05e9], [1.10e9, 1.25e9]),
])
def test_overlap_uses_the_narrower_band(low, high):
    # overlap 0.05 GHz, fine ranges 0.2 and 0.1 GHz in either order
    assert dco.overlaps_pct(low, high) == pytest.approx([50.0])


def test_overlap_minimum_in_both_orders():
    low = [1.00e9, 1.05e9, 1.18e9]
    high = [1.10e9, 1.20e9, 1.30e9]
    forward = dco.overlaps_pct(low, high)
    assert forward == pytest.approx([50.0, 16.6666667])
    assert dco.overlap_min_pct(low, high) == pytest.approx(16.6666667)

    low = [1.00e9, 1.13e9, 1.18e9]
    high = [1.15e9, 1.28e9, 1.35e9]
    assert dco.overlaps_pct(low, high) == pytest.approx([13.3333333, 66.6666667])
    assert dco.overlap_min_pct(low, high) == pytest.approx(13.3333333)


def test_gap_between_bands_is_negative():
    assert dco.overlap_min_pct([1.0e9, 1.2e9], [1.1e9, 1.3e9]) == pytest.approx(-100.0)


@pytest.mark.parametrize("band", [1, 2])
@pytest.mark.parametrize("end", ["low", "high"])
def test_band_table_that_does_not_rise_fails(band, end):
    low = [1.00e9, 1.10e9, 1.20e9, 1.30e9]
    high = [1.15e9, 1.25e9, 1.35e9, 1.45e9]
    table = low if end == "low" else high
    table[band] = table[band - 1] - 0.01e9
    if end == "low":
        high[band] = max(high[band], low[band] + 0.1e9)
    with pytest.raises(dco.DcoError, match=f"band {band} at fine code"):
        dco.overlap_min_pct(low, high)
    with pytest.raises(dco.DcoError):
        dco.nearest_band(low, high, 1.2e9)


def test_band_table_with_equal_neighbours_fails():
    with pytest.raises(dco.DcoError):
        dco.overlap_min_pct([1.0e9, 1.0e9], [1.2e9, 1.3e9])
    with pytest.raises(dco.DcoError):
        dco.overlap_min_pct([1.0e9, 1.1e9], [1.3e9, 1.3e9])


@pytest.mark.parametrize("low, high", [
    ([1.0e9, 1.1e9], [1.2e9]),
    ([1.0e9], [1.2e9]),
    ([1.0e9, math.nan], [1.2e9, 1.3e9]),
    ([1.0e9, 1.1e9], [1.2e9, 1.0e9]),
    ([0.0, 1.1e9], [1.2e9, 1.3e9]),
    (["1e9", "x"], [1.2e9, 1.3e9]),
])
def test_garbled_band_table_fails(low, high):
    with pytest.raises((dco.DcoError, ValueError)):
        dco.overlap_min_pct(low, high)


# ==============================================================================
# Fine step
# ==============================================================================

def test_fine_step_of_known_range():
    slow = 5.0e9
    fast = slow * 1.0004 ** 255
    assert dco.fine_step_pct(slow, fast) == pytest.approx(0.04, rel=1e-6)


def test_fine_step_scales_with_range():
    single = dco.fine_step_pct(1.0e9, 1.1e9)
    double = dco.fine_step_pct(1.0e9, 1.21e9)
    assert double == pytest.approx(2 * single, rel=0.01)


@pytest.mark.parametrize("slow, fast", [(1.1e9, 1.0e9), (0.0, 1.0e9), (1.0e9, math.inf)])
def test_fine_step_rejects_bad_range(slow, fast):
    with pytest.raises(dco.DcoError):
        dco.fine_step_pct(slow, fast)


# ==============================================================================
# Tracking step
# ==============================================================================

def test_tracking_step_of_known_bank():
    slow = 6.5e9
    fast = slow * 1.0002 ** 15
    assert dco.track_step_pct(slow, fast) == pytest.approx(0.02, rel=1e-6)


def test_tracking_step_is_a_quarter_of_a_fine_step_over_the_same_span():
    # 15 tracking LSB span 15/4 fine LSB when the weights are exactly 1:4
    slow = 5.0e9
    fine = dco.fine_step_pct(slow, slow * 1.0008 ** 255)
    track = dco.track_step_pct(slow, slow * 1.0002 ** 15)
    assert fine / track == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("slow, fast", [(6.51e9, 6.50e9), (6.5e9, 6.5e9), (math.nan, 6.5e9), (None, 6.5e9)])
def test_tracking_step_rejects_bad_ends(slow, fast):
    with pytest.raises((dco.DcoError, TypeError)):
        dco.track_step_pct(slow, fast)


# ==============================================================================
# Band and fine code for a target
# ==============================================================================

def test_nearest_band_prefers_the_centred_band():
    low = [6.0e9, 6.3e9]
    high = [6.6e9, 6.9e9]
    band, fine = dco.nearest_band(low, high, 6.4e9)
    assert band == 0
    assert fine == round(math.log(6.4 / 6.0) / math.log(6.6 / 6.0) * 255)
    band, _ = dco.nearest_band(low, high, 6.55e9)
    assert band == 1


def test_nearest_band_outside_range_fails():
    with pytest.raises(dco.DcoError):
        dco.nearest_band([6.0e9], [6.6e9], 7.0e9)


def test_fine_code_interpolates_between_bracketing_codes():
    points = {0: 6.0e9, 128: 6.4e9, 255: 7.0e9}
    assert dco.fine_code_for(points, 6.2e9) == 64
    assert dco.fine_code_for(points, 6.7e9) == round(128 + 0.5 * 127)


@pytest.mark.parametrize("points, target", [
    ({0: 6.0e9, 255: 7.0e9}, 7.5e9),
    ({0: 6.0e9, 128: 5.9e9, 255: 7.0e9}, 6.5e9),
    ({0: 6.0e9}, 6.0e9),
    ({0: 6.0e9, 300: 7.0e9}, 6.5e9),
])
def test_fine_code_bad_points_fail(points, target):
    with pytest.raises(dco.DcoError):
        dco.fine_code_for(points, target)


# ==============================================================================
# Deck of one point
# ==============================================================================

def test_deck_sets_codes_and_start_state():
    values = spice.corner("tt")
    text, stop = dco.deck(values, 5, 128, 200e-12, netlist="/nonexistent/cells.spice", track=6)
    assert "Vband0 sband0 0 {vdd}" in text
    assert "Vband1 sband1 0 0" in text
    assert "Vband2 sband2 0 {vdd}" in text
    assert "Vband4 sband4 0 0" in text
    assert "Vfine7 sfine7 0 {vdd}" in text
    assert "Vfine6 sfine6 0 0" in text
    assert "Vtrack0 strack0 0 0" in text
    assert "Vtrack1 strack1 0 {vdd}" in text
    assert "Vtrack2 strack2 0 {vdd}" in text
    assert "Vtrack3 strack3 0 0" in text
    assert "Rtrack3 strack3 track3 {1k*rscale}" in text
    assert "v(x1.n1)=0 v(x1.n2)=0.7 v(x1.n3)=0" in text
    ports = ("X1 vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
             "track3 track2 track1 track0 ck_div ck_out dco")
    assert ports in text
    assert f"trig v(ck_div) val=0.35 rise={dco.FIRST_EDGE} targ v(ck_div) val=0.35 rise={dco.LAST_EDGE}" in text
    assert stop == pytest.approx(200e-12 * (dco.LAST_EDGE + 2))


def test_ports_follow_the_cell_pin_order():
    assert dco.PORTS[:2] == ["vdda", "vss"]
    assert dco.PORTS[-6:] == ["track3", "track2", "track1", "track0", "ck_div", "ck_out"]
    assert len(dco.PORTS) == 2 + 5 + 8 + 4 + 2


def test_tracking_code_defaults_to_the_middle():
    assert dco.TRACK_MID == 8 and dco.TRACKS == 16
    sources = "\n".join(dco._code_sources(3, 200))
    assert "Vtrack3 strack3 0 {vdd}" in sources
    for bit in range(3):
        assert f"Vtrack{bit} strack{bit} 0 0" in sources
    text, _ = dco.deck(spice.corner("tt"), 3, 200, 200e-12, netlist="/nonexistent/cells.spice")
    assert "Vtrack3 strack3 0 {vdd}" in text and "Vtrack2 strack2 0 0" in text


@pytest.mark.parametrize("band, fine, track", [(32, 0, 8), (-1, 0, 8), (0, 256, 8), (0, 1.5, 8),
                                               (0, 0, 16), (0, 0, -1), (0, 0, 2.0)])
def test_deck_rejects_codes_out_of_range(band, fine, track):
    with pytest.raises(dco.DcoError):
        dco.deck(spice.corner("tt"), band, fine, 200e-12, netlist="/nonexistent/cells.spice", track=track)


def test_early_deck_stops_at_the_last_timed_edge_with_the_same_step():
    values = spice.corner("tt")
    early, stop = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", early=True)
    full, full_stop = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice")
    assert stop == pytest.approx(154e-12 * dco.LAST_EDGE)
    assert full_stop == pytest.approx(154e-12 * (dco.LAST_EDGE + 2))
    assert ".tran 2.567e-12 1.386e-09 uic" in early and ".tran 2.567e-12 1.694e-09 uic" in full
    assert "supply" not in early and "supply avg" in full
    assert f"t_end find time at={stop * 0.9995:.6g}" in early
    assert (f"trig v(ck_div) val=0.35 rise={dco.FIRST_EDGE} targ v(ck_div) val=0.35 rise={dco.LAST_EDGE}"
            in early)


def test_deck_times_the_given_periods():
    values = spice.corner("tt")
    full, full_stop = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", periods=26)
    early, stop = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", periods=26, early=True)
    last = dco.FIRST_EDGE + 26
    assert full_stop == pytest.approx(154e-12 * (last + 2)) and stop == pytest.approx(154e-12 * last)
    for text in (full, early):
        assert f"t_last when v(ck_div)=0.35 rise={last}\n" in text
        assert f"rise={dco.FIRST_EDGE} targ v(ck_div) val=0.35 rise={last}\n" in text
    assert f"supply avg i(vdda) from={154e-12 * dco.FIRST_EDGE:.6g} to={154e-12 * last:.6g}" in full


def test_fixed_step_holds_below_the_longest():
    values = spice.corner("tt")
    text, _ = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", step=1.9e-12)
    assert ".tran 1.9e-12 " in text
    text, _ = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", step=20e-12)
    assert f".tran {dco.MAX_STEP:.4g} " in text


@pytest.mark.parametrize("period, stop", [(80e-12, 100 * 8e-12), (70e-12, 70e-12 * (dco.LAST_EDGE + 2)),
                                          (100e-12, 100e-12 * dco.LAST_EDGE)])
def test_early_stop_keeps_a_hundred_steps_within_the_full_run(period, stop):
    # under 100 steps ngspice would take a shorter first and longest step
    _, early = dco.deck(spice.corner("tt"), 16, 136, period, netlist="/nonexistent/cells.spice", step=8e-12,
                        early=True)
    assert early == pytest.approx(stop)


def _fake_runs(tmp_path, monkeypatch, failures, hertz=6.5e9, periods=dco.LAST_EDGE - dco.FIRST_EDGE):
    """spice.run that fails with the given messages in turn, then measures hertz over periods."""
    decks = []

    def fake_run(text, folder, name, tstop=None, minutes=30):
        decks.append((text.split(".tran ")[1].split()[:2], tstop))
        if len(decks) <= len(failures):
            raise spice.SimulationError(f"{name}: {failures[len(decks) - 1]}")
        values = dict(span=periods / hertz)
        if "supply avg" in text:
            values["supply"] = -1e-3
        return dict(values=values, cpu_s=1.0, deck=Path(folder) / f"{name}.sp")

    monkeypatch.setattr(spice, "run", fake_run)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return decks


def test_early_point_gives_frequency_without_power(tmp_path, monkeypatch):
    decks = _fake_runs(tmp_path, monkeypatch, [])
    result = dco.point(spice.corner("tt"), 16, 136, tmp_path, guess=6.5e9, netlist=tmp_path / "cells.spice", early=True)
    assert result["frequency"] == pytest.approx(6.5e9)
    assert result["power"] is None
    assert result["sim_s"] == pytest.approx(dco.LAST_EDGE / 6.5e9)
    assert decks[0][1] == pytest.approx(dco.LAST_EDGE / 6.5e9)


def test_early_point_that_misses_an_edge_reruns_at_full_length_with_the_same_step(tmp_path, monkeypatch):
    missed = "measure failed: [('t_last', ''), ('span', '')]"
    decks = _fake_runs(tmp_path, monkeypatch, [missed, missed])
    result = dco.point(spice.corner("tt"), 16, 136, tmp_path, guess=6.5e9, netlist=tmp_path / "cells.spice", early=True)
    (early_step, early_stop), (full_step, full_stop), (longer_step, longer_stop) = (deck for deck, _ in decks)
    assert early_step == full_step and float(longer_step) == pytest.approx(1.6 * float(full_step), rel=1e-3)
    assert float(full_stop) == pytest.approx(float(early_stop) * (dco.LAST_EDGE + 2) / dco.LAST_EDGE, rel=1e-3)
    assert float(longer_stop) == pytest.approx(1.6 * float(full_stop), rel=1e-3)
    # the full-length rerun measures the supply too
    assert result["power"] == pytest.approx(0.7e-3)


@pytest.mark.parametrize("early", [False, True])
def test_point_takes_the_frequency_over_the_given_periods(tmp_path, monkeypatch, early):
    decks = _fake_runs(tmp_path, monkeypatch, [], hertz=6.2e9, periods=26)
    result = dco.point(spice.corner("tt"), 16, 136, tmp_path, guess=6.5e9, netlist=tmp_path / "cells.spice",
                       periods=26, early=early)
    assert result["frequency"] == pytest.approx(6.2e9)
    last = dco.FIRST_EDGE + 26
    assert decks[0][1] == pytest.approx((last if early else last + 2) / 6.5e9)


def test_collapsed_step_is_retried_four_times_finer_than_the_fixed_step(tmp_path, monkeypatch):
    decks = _fake_runs(tmp_path, monkeypatch, ["Timestep too small"])
    dco.point(spice.corner("tt"), 16, 136, tmp_path, guess=6.5e9, netlist=tmp_path / "cells.spice", step=1.9e-12,
              early=True)
    assert [float(deck[0][0]) for deck in decks] == pytest.approx([1.9e-12, 0.475e-12])
    assert decks[1][1] == pytest.approx(decks[0][1])


# ==============================================================================
# Supply pushing
# ==============================================================================

def test_pushing_of_known_runs():
    # 6.4 to 6.6 GHz over 10 mV: 20 GHz/V, 3.077% of the 6.5 GHz mean
    assert dco.supply_gain(6.4e9, 6.6e9, 0.695, 0.705) == pytest.approx(20e9, rel=1e-9)
    assert dco.pushing_pct_per_10mv(6.4e9, 6.6e9, 0.695, 0.705) == pytest.approx(200 / 65, rel=1e-9)
    assert dco.pushing_pct_per_10mv(6.4e9, 6.6e9, 0.69, 0.71) == pytest.approx(100 / 65, rel=1e-9)


def test_swapped_pushing_runs_change_sign():
    assert dco.pushing_pct_per_10mv(6.6e9, 6.4e9, 0.695, 0.705) == pytest.approx(-200 / 65, rel=1e-9)


@pytest.mark.parametrize("runs", [
    (6.4e9, 6.6e9, 0.705, 0.695),
    (6.4e9, 6.6e9, 0.7, 0.7),
    (0.0, 6.6e9, 0.695, 0.705),
    (6.4e9, math.nan, 0.695, 0.705),
    (6.4e9, None, 0.695, 0.705),
    ("x", 6.6e9, 0.695, 0.705),
])
def test_garbled_pushing_runs_fail(runs):
    with pytest.raises(dco.DcoError):
        dco.pushing_pct_per_10mv(*runs)


def test_pushing_supplies_straddle_the_corner():
    assert dco.supplies(spice.corner("tt")) == pytest.approx((0.695, 0.705))
    assert dco.supplies(spice.corner("ss_hot")) == pytest.approx((0.660, 0.670))
    assert dco.supplies(spice.corner("ff_cold"), 10e-3) == pytest.approx((0.725, 0.745))


def _vdda_sources(text):
    return [line for line in text.split("\n") if line[:1].upper() == "V" and line.split()[1] == "vdda"]


@pytest.mark.parametrize("signoff", [False, True])
def test_moved_supply_holds_in_the_deck(tmp_path, monkeypatch, signoff):
    if signoff:
        header = tmp_path / "header.spice"
        header.write_text(".param vdd=0.7\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    else:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    values = spice.corner("tt")
    text, _ = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice", supply=0.705)
    assert ".param vdd=0.7\n" in text
    assert _vdda_sources(text) == ["Vdda vdda 0 0.705"]
    assert text.index(".param vdd=0.7") < text.index("Vdda vdda 0 0.705")
    assert "Vfine7 sfine7 0 {vdd}" in text
    assert "v(x1.n2)=0.705" in text
    assert "val=0.3525 rise=" in text
    nominal, _ = dco.deck(values, 16, 136, 154e-12, netlist="/nonexistent/cells.spice")
    assert _vdda_sources(nominal) == ["Vdda vdda 0 {vdd}"]


@pytest.mark.parametrize("supply", [math.nan, 0.0, 1.2, "0.7x"])
def test_deck_rejects_a_bad_supply(supply):
    with pytest.raises((dco.DcoError, ValueError)):
        dco.deck(spice.corner("tt"), 16, 136, 154e-12, netlist="/nonexistent/cells.spice", supply=supply)


def test_point_at_a_moved_supply(tmp_path, monkeypatch):
    runs = {}

    def fake_run(text, folder, name, tstop=None, minutes=30):
        runs[name] = text
        return dict(values=dict(span=5 / 6.5e9, supply=-1e-3), cpu_s=1.0, deck=Path(folder) / f"{name}.sp")

    monkeypatch.setattr(spice, "run", fake_run)
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    result = dco.point(spice.corner("tt"), 16, 136, tmp_path, guess=6.5e9, netlist=cells, supply=0.695)
    assert list(runs) == ["dco_b16_f136_t08_v695p0"]
    assert "Vdda vdda 0 0.695" in runs["dco_b16_f136_t08_v695p0"]
    assert result["frequency"] == pytest.approx(6.5e9)
    assert result["power"] == pytest.approx(0.695e-3)
    assert result["supply"] == pytest.approx(0.695)


# ==============================================================================
# Tuning plot input
# ==============================================================================

def _plot_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "dco_plot.py"
    spec = importlib.util.spec_from_file_location("dco_plot", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _points(tmp_path, **change):
    record = dict(corner="tt", wire=1, low_hz=[2e9 + 0.2e9 * band for band in range(32)],
                  high_hz=[2.4e9 + 0.2e9 * band for band in range(32)])
    record.update(change)
    path = tmp_path / "dco_points.json"
    path.write_text(json.dumps(record))
    return path


def test_plot_reads_a_band_table(tmp_path):
    record = _plot_module().load(_points(tmp_path), "tt")
    assert record["low_hz"][31] == pytest.approx(8.2e9)
    assert record["high_hz"][0] == pytest.approx(2.4e9)


@pytest.mark.parametrize("change", [
    dict(corner="ss_hot"),
    dict(low_hz=[2e9] * 31),
    dict(high_hz=[1e9] * 32),
    dict(low_hz=None),
])
def test_plot_rejects_a_garbled_table(tmp_path, change):
    plot = _plot_module()
    with pytest.raises((plot.PlotError, TypeError)):
        plot.load(_points(tmp_path, **change), "tt")


def test_plot_rejects_a_missing_run(tmp_path):
    plot = _plot_module()
    with pytest.raises(plot.PlotError):
        plot.load(tmp_path / "none.json", "tt")
