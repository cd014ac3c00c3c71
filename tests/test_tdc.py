# ------------------------------------------------------------------------------
# tests/test_tdc.py    TDC measurements on signals with known answers
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bbpll import spice, tdc
from bbpll.waveform import WaveformError


def ring(period, count, start, step=0.5e-12, first_lap=None):
    """Square wave that starts at start; its first lap can be longer."""
    first_lap = period if first_lap is None else first_lap
    edges = start + first_lap - period + period * np.arange(count + 1)
    edges[0] = start
    time = np.arange(0.0, edges[-1] + period, step)
    value = np.zeros_like(time)
    for rise in edges:
        value[(time >= rise) & (time < rise + period / 2)] = 1.0
    return time, value


# ==============================================================================
# Rings
# ==============================================================================

def test_ring_period_skips_long_first_lap():
    time, value = ring(418e-12, 12, 100e-12, first_lap=600e-12)
    assert tdc.ring_period(time, value, 0.5) == pytest.approx(418e-12, abs=0.6e-12)


def test_ring_period_needs_edges():
    time, value = ring(418e-12, 3, 100e-12)
    with pytest.raises(WaveformError):
        tdc.ring_period(time, value, 0.5)


def test_resolution_sign_follows_slow_minus_fast():
    assert tdc.resolution(420e-12, 418e-12) == pytest.approx(2e-12)
    assert tdc.resolution(418e-12, 420e-12) == pytest.approx(-2e-12)


@pytest.mark.parametrize("period_a, period_b", [(np.nan, 418e-12), (420e-12, 0.0), (None, 1.0)])
def test_resolution_rejects_garbage(period_a, period_b):
    with pytest.raises((tdc.TdcError, TypeError)):
        tdc.resolution(period_a, period_b)


# ==============================================================================
# Conversion
# ==============================================================================

def test_interval_between_first_edges():
    time = np.arange(0.0, 1e-9, 1e-12)
    start = (time > 200e-12).astype(float)
    stop = (time > 260e-12).astype(float)
    assert tdc.first_interval(time, start, stop, 0.5) == pytest.approx(60e-12, abs=1.1e-12)
    assert tdc.first_interval(time, stop, start, 0.5) == pytest.approx(-60e-12, abs=1.1e-12)


def test_interval_needs_both_edges():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(WaveformError):
        tdc.first_interval(time, (time > 2e-10).astype(float), np.zeros_like(time), 0.5)


def test_code_is_msb_first():
    assert tdc.read_code([0.7, 0, 0, 0, 0, 0, 0.69], 0.7) == 65
    assert tdc.read_code([0.02, 0, 0, 0, 0, 0, 0.7], 0.7) == 1


def test_code_rejects_undecided_bit():
    with pytest.raises(tdc.TdcError):
        tdc.read_code([0.7, 0.35, 0, 0], 0.7)


def test_code_rejects_empty():
    with pytest.raises(tdc.TdcError):
        tdc.read_code([], 0.7)


def test_expected_code():
    assert tdc.expected_code(60e-12, 1.7e-12) == 35
    assert tdc.expected_code(60e-12, 3.4e-12) == 18
    with pytest.raises(tdc.TdcError):
        tdc.expected_code(60e-12, 0.0)


def test_trim_bits():
    assert tdc.trim_bits(35) == [1, 0, 0, 0, 1, 1]
    assert tdc.trim_bits(1) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(tdc.TdcError):
        tdc.trim_bits(64)


# ==============================================================================
# Transfer
# ==============================================================================

def test_transfer_known_line():
    intervals = np.array([20e-12, 40e-12, 60e-12])
    codes = np.round((intervals - 7e-12) / 1.8e-12)
    lsb, offset = tdc.transfer(intervals, codes)
    assert lsb == pytest.approx(1.8e-12, rel=0.03)
    assert offset == pytest.approx(7e-12, abs=1e-12)


def test_transfer_catches_factor_of_two():
    intervals = [20e-12, 40e-12, 60e-12]
    fine, _ = tdc.transfer(intervals, [11, 22, 33])
    coarse, _ = tdc.transfer(intervals, [5, 11, 16])
    assert coarse / fine == pytest.approx(2.0, rel=0.05)


def test_transfer_order_of_pairs_does_not_matter():
    forward = tdc.transfer([20e-12, 40e-12, 60e-12], [9, 20, 31])
    backward = tdc.transfer([60e-12, 40e-12, 20e-12], [31, 20, 9])
    assert forward == pytest.approx(backward)


def test_transfer_falling_code_gives_negative_lsb():
    lsb, _ = tdc.transfer([20e-12, 40e-12, 60e-12], [31, 20, 9])
    assert lsb < 0
    lsb, _ = tdc.transfer([60e-12, 40e-12, 20e-12], [9, 20, 31])
    assert lsb < 0


def test_transfer_constant_code_reports_the_span():
    lsb, offset = tdc.transfer([20.3e-12, 40e-12, 59.8e-12], [1, 1, 1])
    assert lsb == pytest.approx(39.5e-12)
    assert lsb > 3e-12
    assert offset is None


@pytest.mark.parametrize("intervals, codes", [
    ([20e-12], [9]),
    ([20e-12, 40e-12], [9, 20, 31]),
    ([20e-12, 20e-12, 20e-12], [9, 10, 9]),
    ([20e-12, np.nan, 60e-12], [9, 20, 31]),
    ([20e-12, 40e-12, 60e-12], [9, None, 31]),
    ([20e-12, 40e-12, 60e-12], [9, 20.5, 31]),
    ([20e-12, 40e-12, 60e-12], [9, -1, 31]),
    ([20e-12, 40e-12, 60e-12], "abc"),
])
def test_transfer_rejects_garbage(intervals, codes):
    with pytest.raises(tdc.TdcError):
        tdc.transfer(intervals, codes)


# ==============================================================================
# Conversions of one bench run
# ==============================================================================

def test_conversions_transfer_of_finished_conversions():
    results = [(20e-12, 8), (40e-12, 19), (60e-12, 30)]
    lsb, _ = tdc.conversions_transfer(results)
    assert lsb == pytest.approx(1.818e-12, rel=0.01)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_unfinished_conversion_fails_the_run(missing):
    results = [(20e-12, 8), (40e-12, 19), (60e-12, 30)]
    results[missing] = (results[missing][0], None)
    with pytest.raises(tdc.TdcError, match="did not finish"):
        tdc.conversions_transfer(results)


@pytest.mark.parametrize("results", [None, "abc", [], [(20e-12, 8)], [(20e-12,), (40e-12, 19)],
                                     [(20e-12, 8), (40e-12, "x")]])
def test_conversions_transfer_refuses_garbled_runs(results):
    with pytest.raises(tdc.TdcError):
        tdc.conversions_transfer(results)


@pytest.mark.parametrize("results", [
    [(20e-12, 5), (40e-12, 4), (60e-12, 26)],
    [(60e-12, 26), (20e-12, 5), (40e-12, 4)],
    [(20e-12, 30), (40e-12, 31), (60e-12, 2)],
])
def test_wrapped_codes_fail_the_run(results):
    # codes of a vernier whose ring B laps ring A (trims 0 and 63 at tt)
    with pytest.raises(tdc.TdcError, match="one way"):
        tdc.conversions_transfer(results)


@pytest.mark.parametrize("results", [
    [(20e-12, 8), (40e-12, 12), (60e-12, 30)],
    [(60e-12, 30), (40e-12, 12), (20e-12, 8)],
])
def test_codes_off_the_line_fail_the_run(results):
    with pytest.raises(tdc.TdcError, match="straight line"):
        tdc.conversions_transfer(results)


def test_constant_codes_still_report_the_span():
    lsb, offset = tdc.conversions_transfer([(20e-12, 0), (40e-12, 0), (60e-12, 0)])
    assert lsb == pytest.approx(40e-12)
    assert offset is None


@pytest.mark.parametrize("period_a, period_b", [(397.56e-12, 433.50e-12), (418e-12, 418e-12)])
def test_vernier_lsb_needs_ring_a_slower(period_a, period_b):
    with pytest.raises(tdc.TdcError, match="not slower"):
        tdc.vernier_lsb(period_a, period_b)


def test_vernier_lsb_of_working_rings():
    assert tdc.vernier_lsb(417.75e-12, 415.98e-12) == pytest.approx(1.77e-12)


# ==============================================================================
# Bench runs, one deck a conversion
# ==============================================================================

def _bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "tdc.py"
    spec = importlib.util.spec_from_file_location("bench_tdc", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = _bench()
VDD = 0.7


def step(time, at):
    return VDD * np.clip((time - at) / 20e-12, 0.0, 1.0)


def square(time, start, period):
    phase = (time - start) / period
    return np.where((time >= start) & (phase % 1.0 < 0.5), VDD, 0.0)


def waves(interval, code, done_at, end, period_a=418e-12, period_b=416e-12, moving=None):
    """One conversion: rings from start and stop, the code held from reset, done at done_at."""
    time = np.arange(0.0, end + 0.5e-12, 1e-12)
    start = BENCH.T_START
    table = {"time": time, "v(start)": step(time, start), "v(stop)": step(time, start + interval),
             "v(xtdc.ring_a)": square(time, start, period_a),
             "v(xtdc.ring_b)": square(time, start + interval, period_b),
             "v(done)": np.zeros_like(time) if done_at is None else step(time, done_at)}
    for bit, name in enumerate(reversed(BENCH.CODE_NAMES)):
        table[f"v({name})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    if moving is not None:
        table[f"v({BENCH.CODE_NAMES[-1]})"] = step(time, moving)
    return table


def test_conversion_reads_interval_and_code():
    interval, code = BENCH.conversion(waves(40e-12, 26, 12e-9, 12.7e-9), VDD, 17e-9)
    assert interval == pytest.approx(40e-12, abs=0.5e-12)
    assert code == 26


def test_conversion_without_done_over_the_whole_run_is_unfinished():
    assert BENCH.conversion(waves(40e-12, 26, None, 17e-9), VDD, 17e-9)[1] is None


def test_run_that_stops_short_without_done_fails():
    with pytest.raises(WaveformError, match="short"):
        BENCH.conversion(waves(40e-12, 26, None, 9e-9), VDD, 17e-9)


@pytest.mark.parametrize("done_at, moving", [(12.4e-9, None), (12e-9, 12.4e-9)])
def test_late_done_or_moving_code_fails(done_at, moving):
    with pytest.raises(WaveformError):
        BENCH.conversion(waves(40e-12, 26, done_at, 12.7e-9, moving=moving), VDD, 17e-9)


def test_measure_fits_the_codes_and_times_the_rings_of_the_longest_run():
    runs = [(waves(interval, code, done, done + 0.7e-9, period_a=period_a), 20e-9)
            for interval, code, done, period_a in ((20e-12, 14, 7e-9, 430e-12), (40e-12, 26, 12e-9, 430e-12),
                                                   (60e-12, 37, 17e-9, 418e-12))]
    figures = BENCH.measure(runs, VDD)
    assert [code for _, code in figures["results"]] == [14, 26, 37]
    assert figures["lsb"] == pytest.approx(40e-12 / 23, rel=1e-3)
    assert figures["period_a"] == pytest.approx(418e-12, abs=0.2e-12)
    assert figures["lsb_rings"] == pytest.approx(2e-12, abs=0.3e-12)
    assert figures["period_b"] == pytest.approx(416e-12, abs=0.2e-12)
    # the runs in another order give other codes against the same intervals
    swapped = BENCH.measure(runs[::-1], VDD)
    assert swapped["results"][0][1] == 37


def test_conversion_deck_holds_one_conversion():
    deck, t_stop = BENCH.conversion_deck(spice.corner("tt"), 35, 32, 60e-12, "waves.txt")
    assert t_stop == pytest.approx(BENCH.length(60e-12))
    assert deck.count("Vstart ") == 1 and "1.0200e-09 0" in deck and "1.0800e-09 0" in deck
    assert ".meas" not in deck
    assert deck.index("wrdata waves.txt") > deck.rindex("resume") and deck.endswith("quit\n.endc\n.end\n")


# A done that rises through 0.35 V at 7.01 ns must end the run GUARD + SETTLE
# later, one at 3.01 ns RINGS after the start edge, and one that stays low
# must run to the end.
DONE_DECK = """* done pulse
Vdone done 0 PWL(0 0 {rise} 0 {rise_end} 0.7)
Rdone done 0 1k
.tran 2p 8n
.control
{pause}
let last = time[length(time) - 1]
echo last = $&last
quit
.endc
.end
"""


@pytest.mark.parametrize("rise, end", [(7e-9, 7.01e-9 + BENCH.GUARD + BENCH.SETTLE),
                                       (3e-9, BENCH.T_START + BENCH.RINGS), (9e-9, 8e-9)])
def test_run_pauses_after_done(tmp_path, rise, end):
    deck = DONE_DECK.format(rise=rise, rise_end=rise + 20e-12, pause=BENCH.pause_after_done(0.35))
    result = spice.run(deck, tmp_path, "done")
    assert result["values"]["last"] == pytest.approx(end, abs=2.5e-12)
