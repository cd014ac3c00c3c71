# ------------------------------------------------------------------------------
# tests/test_picks.py    worst-case picks and bench passive checks
# ------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from bbpll import dco, picks, spice

ROOT = Path(__file__).resolve().parent.parent

GARBLED = [[], None, "1.0", [1.0, math.nan], [1.0, math.inf], [1.0, None], [1.0, "x"], [True, 2.0], 3.0]


# ==============================================================================
# Picks
# ==============================================================================

@pytest.mark.parametrize("values", [[42.3, 20.5], [20.5, 42.3]])
def test_smallest_in_both_orders(values):
    assert picks.smallest(values) == 20.5


@pytest.mark.parametrize("values", [[1.8, 2.5], [2.5, 1.8]])
def test_largest_in_both_orders(values):
    assert picks.largest(values) == 2.5


@pytest.mark.parametrize("duties", [[0.38, 0.62, 0.55], [0.55, 0.38, 0.66], [0.66, 0.38]])
def test_duty_error_is_the_largest_distance_either_side(duties):
    expected = max(abs(duty - 0.5) for duty in duties)
    assert picks.largest_distance(duties, 0.5) == pytest.approx(expected)


def test_duty_error_low_side_wins_over_smaller_high_side():
    assert picks.largest_distance([0.36, 0.60], 0.5) == pytest.approx(0.14)
    assert picks.largest_distance([0.60, 0.36], 0.5) == pytest.approx(0.14)


@pytest.mark.parametrize("values", [[3.0, 7.5, 5.0], [7.5, 3.0, 5.0]])
def test_spread_in_both_orders(values):
    assert picks.spread(values) == pytest.approx(4.5)


@pytest.mark.parametrize("counts", [[0, 2], [2, 0], [1, 1]])
def test_total_counts(counts):
    assert picks.total(counts) == 2


@pytest.mark.parametrize("counts", [[0, -1], [0.5, 1], [1, math.nan]])
def test_total_refuses_counts_that_are_not_whole(counts):
    with pytest.raises(picks.PickError):
        picks.total(counts)


@pytest.mark.parametrize("values", [[2.47, 1.91], [1.91, 2.47]])
def test_worst_follows_the_limit_kind(values):
    assert picks.worst(values, "max") == 2.47
    assert picks.worst(values, "min") == 1.91


@pytest.mark.parametrize("pick", [picks.smallest, picks.largest, picks.spread, picks.total,
                                  lambda values: picks.largest_distance(values, 0.5),
                                  lambda values: picks.worst(values, "max")])
@pytest.mark.parametrize("values", GARBLED)
def test_every_pick_refuses_missing_or_garbled_input(pick, values):
    with pytest.raises(picks.PickError):
        pick(values)


def test_worst_refuses_an_unknown_limit_kind():
    with pytest.raises(picks.PickError):
        picks.worst([1.0, 2.0], "below")


# ==============================================================================
# Limit rows
# ==============================================================================

def test_meets_a_max_and_a_min_row():
    assert picks.meets(2.5, {"max": 3})
    assert not picks.meets(3.01, {"max": 3})
    assert picks.meets(6.5, {"min": 6.5})
    assert not picks.meets(6.49, {"min": 6.5})
    assert picks.meets(0, {"max": 0})
    assert not picks.meets(1, {"max": 0})


@pytest.mark.parametrize("value, row", [(1.0, {}), (1.0, None), (math.nan, {"max": 3}), ("x", {"max": 3})])
def test_meets_refuses_garbled_input(value, row):
    with pytest.raises(picks.PickError):
        picks.meets(value, row)


# ==============================================================================
# Bench passives
# ==============================================================================

def test_scaled_cards_pass():
    deck = """* scaled
R1 a b {1k*rscale}
Rref refsrc ref {50*rscale}
C1 a 0 {60f*cscale}
Cw1 a 0 {0.15f*wire*cscale}
+
.control
wrdata out.txt v(a)
.endc
"""
    assert picks.unscaled_passives(deck) == []


@pytest.mark.parametrize("card", [
    "rrestart restart_src restart 50",
    "rp3 p3_src p3 1k",
    "R1 a b {1k}",
    "C1 a 0 60f",
    "C2 a 0 {60f}",
    "Cw a 0 {0.15f*cscale}",
    "Cw a 0 {0.15f*wire}",
    "Cw a 0 {0.3f*wire*cscale}",
])
def test_unscaled_card_is_found(card):
    found = picks.unscaled_passives(f"* one card\n{card}\n.end\n")
    assert len(found) == 1
    with pytest.raises(picks.PickError):
        picks.check_passives(f"* one card\n{card}\n.end\n")


def test_included_file_is_checked_and_models_are_not(tmp_path):
    (tmp_path / "level.sp").write_text(".subckt level a\nCw a 0 2f\n.ends\n")
    models = tmp_path / "models"
    models.mkdir()
    (models / "kit.pm").write_text("R9 a b 10\n")
    deck = f"* deck\n.include {tmp_path / 'level.sp'}\n.include {models / 'kit.pm'}\n"
    found = picks.unscaled_passives(deck)
    assert [card for _, card in found] == ["Cw a 0 2f"]


def test_missing_include_is_reported(tmp_path):
    found = picks.unscaled_passives(f"* deck\n.include {tmp_path / 'none.sp'}\n")
    assert found and "missing" in found[0][1]


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _decks(tmp_path):
    cfg = spice.corner("tt")
    divider, outbuf, bbpd, tdc = (_bench(name) for name in ("divider", "outbuf", "bbpd", "tdc"))
    return {
        "dco": dco.deck(cfg, 31, 255, 100e-12)[0],
        "divider": divider.deck(cfg, 10.33e9, [(0.0, 0.45e-9, 13)], 3e-9, tmp_path / "table.txt"),
        "outbuf glitch": outbuf.glitch_deck(cfg, tmp_path)[0],
        "outbuf steady": outbuf.steady_deck(cfg, tmp_path)[0],
        "bbpd decision": bbpd.one_decision_deck(cfg, 1e-12),
        "bbpd period": bbpd.period_deck(cfg, [30e-12, -30e-12], tmp_path)[0],
        "tdc": tdc.conversion_deck(cfg, 35, 32, 60e-12, "waves.txt")[0],
    }


def test_every_bench_deck_scales_its_passives(tmp_path):
    if not spice.netlist().is_file():
        pytest.fail("no cell netlist; run make netlists")
    for name, deck in _decks(tmp_path).items():
        assert picks.unscaled_passives(deck) == [], name


# ==============================================================================
# Crossing judge
# ==============================================================================

def test_crossing_rows_are_the_binding_rows_of_each_bench():
    crossings = _bench("crossings")
    assert [row["name"] for row in crossings.rows("tdc")] == ["tdc_lsb"]
    assert [row["name"] for row in crossings.rows("dco")] == ["dco_fmin", "dco_fmax", "dco_band_overlap"]
    assert crossings.rows("bbpd") == []


@pytest.mark.parametrize("status, figures, met", [
    (0, {"lsb_ps": 2.5}, True),
    (0, {"lsb_ps": 3.2}, False),
    (0, {}, False),
    (1, {"lsb_ps": 2.5}, False),
])
def test_crossing_judge(status, figures, met):
    crossings = _bench("crossings")
    result = dict(bench="tdc", crossing="ss_cold", status=status, figures=figures, message="")
    assert [verdict["met"] for verdict in crossings.judge(result)] == [met]
