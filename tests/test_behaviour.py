# ------------------------------------------------------------------------------
# tests/test_behaviour.py    fits of the behavioural DCO and divider
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import behaviour, settle
from bbpll.behaviour import FitError


def dco_points(f_band=6.2e9, k_fine=3.5e-4, band_ratio=1.046, band_ref=17, bands=range(10, 25)):
    return [(band, fine, float(behaviour.dco_frequency(band, fine, f_band, k_fine, band_ratio, band_ref)))
            for band in bands for fine in (0, 128, 255)]


# ==============================================================================
# DCO fit
# ==============================================================================

def test_dco_fit_recovers_known_model():
    fits = behaviour.fit_dco(dco_points(), band_ref=17)
    assert fits["f_band"] == pytest.approx(6.2e9, rel=1e-9)
    assert fits["k_fine"] == pytest.approx(3.5e-4, rel=1e-6)
    assert fits["band_ratio"] == pytest.approx(1.046, rel=1e-9)
    assert fits["max_error"] < 1e-9


def test_dco_fit_at_other_band_ref_scales_f_band():
    fits = behaviour.fit_dco(dco_points(), band_ref=12)
    assert fits["f_band"] == pytest.approx(6.2e9 * 1.046 ** -5, rel=1e-9)


def test_dco_fit_anchors_at_band_ref():
    # band 17 runs 1% fast of the geometric law; the anchor must follow it
    points = [(b, f, q * (1.01 if b == 17 else 1.0)) for b, f, q in dco_points()]
    fits = behaviour.fit_dco(points, band_ref=17)
    model = behaviour.dco_frequency(17, 128, fits["f_band"], fits["k_fine"], fits["band_ratio"], 17)
    assert model == pytest.approx(6.2e9 * 1.01, rel=2e-4)
    loose = behaviour.fit_dco(points, band_ref=17, anchor=False)
    assert abs(loose["f_band"] / (6.2e9 * 1.01) - 1) > 5e-3


def test_dco_fit_negative_gain_keeps_sign():
    fits = behaviour.fit_dco(dco_points(k_fine=-2e-4, band_ratio=0.95), band_ref=17)
    assert fits["k_fine"] == pytest.approx(-2e-4, rel=1e-6)
    assert fits["band_ratio"] == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("points", [
    [],
    [(16, 128, 6.5e9), (17, 128, 6.8e9)],
    [(16, 0, 6.4e9), (16, 128, 6.5e9), (16, 255, 6.6e9)],
    [(15, 128, 6.2e9), (16, 128, 6.5e9), (17, 128, 6.8e9)],
    [(16, 0, 6.4e9), (17, 128, float("nan")), (18, 255, 6.6e9)],
    [(16, 0, 6.4e9), (17, 128, -6.5e9), (18, 255, 6.6e9)],
    [(16, 0, 6.4e9), (32, 128, 6.5e9), (18, 255, 6.6e9)],
    [(16, 0.5, 6.4e9), (17, 128, 6.5e9), (18, 255, 6.6e9)],
    [(16, 0, "fast"), (17, 128, 6.5e9), (18, 255, 6.6e9)],
    [(16, 0), (17, 128), (18, 255)],
])
def test_dco_fit_refuses_garbled_points(points):
    with pytest.raises(FitError):
        behaviour.fit_dco(points, band_ref=16)


def test_preset_codes_hit_target():
    fits = dict(f_band=6.4e9, k_fine=4e-4, band_ratio=1.047, band_ref=16)
    band, fine = behaviour.preset_codes(fits, 6.5e9)
    assert band == 16
    assert fine == 128 + round((6.5 / 6.4 - 1) / 4e-4)
    far = behaviour.preset_codes(fits, 6.4e9 * 1.047 ** 2)
    assert far[0] in (17, 18)
    with pytest.raises(FitError):
        behaviour.preset_codes(fits, 60e9)


# ==============================================================================
# Divider fit
# ==============================================================================

def divider_edges(period=1 / 6.5e9, modulus=26, delay=37e-12, high=13, count=6):
    clock = np.arange(modulus * count + 2) * period + 0.3e-9
    rises = clock[modulus - 1::modulus][:count] + delay
    falls = rises + high * period
    return clock, rises, falls


def test_divider_fit_known_delay_and_duty():
    clock, rises, falls = divider_edges(high=11)
    fits = behaviour.fit_divider(clock, rises, falls)
    assert fits["delay"] == pytest.approx(37e-12, abs=1e-15)
    assert fits["duty"] == pytest.approx(11 / 26, rel=1e-9)
    assert fits["period"] == pytest.approx(26 / 6.5e9, rel=1e-9)


def test_divider_fit_delay_over_a_clock_period_wraps():
    period = 1 / 6.5e9
    clock, rises, falls = divider_edges(delay=period + 20e-12)
    assert behaviour.fit_divider(clock, rises, falls)["delay"] == pytest.approx(20e-12, abs=1e-15)


def test_divider_fit_delay_near_clock_edge_does_not_split():
    period = 1 / 6.5e9
    clock, rises, falls = divider_edges(delay=period)
    jitter = np.array([-0.5, 0.5, -0.5, -0.5, 0.5, -0.5]) * 1e-12
    fits = behaviour.fit_divider(clock, rises + jitter, falls + jitter)
    assert fits["delay_spread"] < 2e-12
    wrapped = fits["delay"] % period
    assert min(wrapped, period - wrapped) < 1e-12


def test_divider_fit_swapped_edges_fail():
    clock, rises, falls = divider_edges()
    with pytest.raises(FitError):
        behaviour.fit_divider(clock, falls[::-1], rises)
    with pytest.raises(FitError):
        behaviour.fit_divider(clock, rises, rises)


@pytest.mark.parametrize("clock, rises, falls", [
    ([], [1e-9, 5e-9], [3e-9]),
    ([0, 1e-10, 2e-10], [], [3e-9]),
    ([0, 1e-10, 2e-10], [1e-10, 4e-9], []),
    ([0, 1e-10, float("nan")], [1e-10, 4e-9], [2e-9]),
    ([0, 1e-10, 2e-10], [[1e-10], [4e-9]], [2e-9]),
    ([0, 1e-10, 2e-10], "edges", [2e-9]),
])
def test_divider_fit_refuses_garbled_edges(clock, rises, falls):
    with pytest.raises(FitError):
        behaviour.fit_divider(clock, rises, falls)


def test_divider_delays_reproduce_duty():
    period = 1 / 6.5e9
    for duty in (0.35, 0.5, 0.65):
        for modulus in (13, 26):
            delays = behaviour.divider_delays(40e-12, duty, modulus, period, edge=20e-12, max_step=1e-12)
            high = math.ceil(modulus / 2) * period + delays["fall_delay"] - delays["rise_delay"]
            assert high / (modulus * period) == pytest.approx(duty, rel=1e-9)
            assert delays["fall_delay"] > 0
            shift = delays["rise_delay"] + 10e-12 + 0.5e-12 + behaviour.DIVIDER_BRIDGE_LAG - 40e-12
            assert shift / period == pytest.approx(round(shift / period), abs=1e-9)


def test_divider_delays_refuse_bad_input():
    with pytest.raises(FitError):
        behaviour.divider_delays(40e-12, 1.2, 26, 1.5e-10)
    with pytest.raises(FitError):
        behaviour.divider_delays(40e-12, 0.5, 40, 1.5e-10)


def test_modulus_pins():
    assert behaviour.modulus_pins(26) == (1, 0, 1, 0, 0)
    assert behaviour.modulus_pins(16) == (0, 0, 0, 0, 0)
    assert behaviour.modulus_pins(13) == (0, 1, 0, 1, 1)
    with pytest.raises(FitError):
        behaviour.modulus_pins(7)


# ==============================================================================
# Settling record
# ==============================================================================

def test_settled_at_finds_first_settled_cycle():
    errors = np.concatenate([np.linspace(250, 0, 50), 2 * np.sign(np.sin(np.arange(80) * 1.1))])
    at = settle.settled_at(errors, bound=10, window=32)
    assert 40 <= at <= 50


def test_settled_at_trend_or_offset_is_not_settled():
    ramp = np.linspace(0, 9, 100)
    assert settle.settled_at(ramp, bound=10, window=32) is not None
    assert settle.settled_at(np.linspace(0, 40, 100), bound=10, window=32) is None
    assert settle.settled_at(np.full(100, -12.0), bound=10, window=32) is None
    assert settle.settled_at(np.full(20, 0.0), bound=10, window=32) is None


def test_source_table_orders_writes_and_release():
    text = settle.source_table([(1, 26), (4, 0x2A90), (0, 1)], release=15.2e-9)
    rows = [line.split() for line in text.strip().split("\n")]
    times = [float(row[0]) for row in rows]
    assert times[0] == 0.0 and times == sorted(times)
    assert all(len(row) == 1 + 1 + 1 + 4 + 16 + 1 for row in rows)
    write = next(row for row in rows if row[3:7] == ["0s", "1s", "0s", "0s"])
    assert "".join(bit[0] for bit in write[7:23]) == format(0x2A90, "016b")
    assert rows[0][-1] == "1s" and rows[-1][-1] == "0s"
    with pytest.raises(settle.SettleError):
        settle.source_table([(1, 26)] * 8, release=15e-9)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_read_raw_binary_known_answer(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(ref)"], [[0.0, 0.1], [1e-12, 0.7]])
    waves = settle.read_raw_binary(tmp_path / "a.raw")
    assert waves["time"].tolist() == [0.0, 1e-12]
    assert waves["v(ref)"].tolist() == [0.1, 0.7]


def test_read_raw_binary_short_or_missing_fails(tmp_path):
    write_raw(tmp_path / "b.raw", ["time", "v(ref)"], [[0.0, 0.1]], points=3)
    with pytest.raises(settle.SettleError):
        settle.read_raw_binary(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: text only\n")
    with pytest.raises(settle.SettleError):
        settle.read_raw_binary(tmp_path / "c.raw")
    with pytest.raises(settle.SettleError):
        settle.read_raw_binary(tmp_path / "none.raw")


def square(time, rises, width, vdd=0.7, edge=20e-12):
    value = np.zeros_like(time)
    for start in rises:
        value += np.clip((time - start + edge / 2) / edge, 0, 1) - np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return vdd * value


def test_cycles_from_waves_known_errors_and_codes():
    period = settle.REF_PERIOD
    time = np.arange(0, 12 * period, 1e-12)
    ref_rises = settle.REF_FIRST + np.arange(11) * period
    offsets = np.array([0, 0, 0, 0, 0, 0, 30e-12, -12e-12, 5e-12, 0, 0])
    waves = {"time": time, "v(ref)": square(time, ref_rises, period / 2),
             "v(div)": square(time, ref_rises + offsets, period / 2),
             "v(late)": 0.7 * (offsets > 0)[np.clip(((time - settle.REF_FIRST) // period).astype(int), 0, 10)],
             "v(lock)": np.zeros_like(time), "v(loss_of_lock)": np.zeros_like(time)}
    for k in range(8):
        waves[f"v(fine{k})"] = np.full_like(time, 0.7 * ((131 >> k) & 1))
    for k in range(4):
        waves[f"v(track{k})"] = np.full_like(time, 0.7 * ((11 >> k) & 1))
    for k in range(5):
        waves[f"v(band{k})"] = np.full_like(time, 0.7 * ((17 >> k) & 1))
    record = settle.cycles_from_waves(waves, 0.7, 6)
    assert record["error"][:3] == pytest.approx([30e-12, -12e-12, 5e-12], abs=0.05e-12)
    assert record["late"][:3].tolist() == [1, 0, 1]
    assert set(record["fine"].tolist()) == {131} and set(record["band"].tolist()) == {17}
    assert set(record["track"].tolist()) == {11}
    del waves["v(div)"]
    with pytest.raises(settle.SettleError):
        settle.cycles_from_waves(waves, 0.7, 6)


def test_divider_delays_take_another_bridge_lag():
    period = 1 / 6.5e9
    settling = behaviour.divider_delays(40e-12, 0.5, 26, period, edge=20e-12, max_step=0.0)
    model = behaviour.divider_delays(40e-12, 0.5, 26, period, edge=20e-12, max_step=0.0, lag=2e-12)
    assert model["rise_delay"] - settling["rise_delay"] == pytest.approx(behaviour.DIVIDER_BRIDGE_LAG - 2e-12)
    assert model["fall_delay"] - model["rise_delay"] == pytest.approx(settling["fall_delay"] - settling["rise_delay"])
