# ------------------------------------------------------------------------------
# tests/test_dco.py    band overlap, fine step and DCO deck checks
# ------------------------------------------------------------------------------
import math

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
    text, stop = dco.deck(values, 5, 128, 200e-12, netlist="/nonexistent/cells.spice")
    assert "Vband0 sband0 0 {vdd}" in text
    assert "Vband1 sband1 0 0" in text
    assert "Vband2 sband2 0 {vdd}" in text
    assert "Vband4 sband4 0 0" in text
    assert "Vfine7 sfine7 0 {vdd}" in text
    assert "Vfine6 sfine6 0 0" in text
    assert "v(x1.n1)=0 v(x1.n2)=0.7 v(x1.n3)=0" in text
    ports = "X1 vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0"
    assert ports + " ck_div ck_out dco" in text
    assert stop == pytest.approx(200e-12 * (dco.LAST_EDGE + 2))


@pytest.mark.parametrize("band, fine", [(32, 0), (-1, 0), (0, 256), (0, 1.5)])
def test_deck_rejects_codes_out_of_range(band, fine):
    with pytest.raises(dco.DcoError):
        dco.deck(spice.corner("tt"), band, fine, 200e-12, netlist="/nonexistent/cells.spice")
