# ------------------------------------------------------------------------------
# tests/test_transfer.py    jitter transfer on records with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import transfer
from bbpll.transfer import TransferError

TONES_MHZ = [3.0, 6.25, 10.25, 13.0, 17.0, 22.25, 29.75, 45.25, 60.0]     # free of products at COUNT
SETTLE    = 100
COUNT     = 1000


def first_order(values, corner, period=transfer.REF_PERIOD):
    """Discrete first-order low-pass whose -3 dB point is exactly corner."""
    theta = 2 * math.pi * corner * period
    b = 4 - 2 * math.cos(theta)
    pole = (b - math.sqrt(b * b - 4)) / 2
    out = np.zeros_like(values)
    for k in range(1, values.size):
        out[k] = pole * out[k - 1] + (1 - pole) * values[k]
    return out


def record(corner, noise_ps=0.3, seed=3):
    tones = transfer.plan(np.array(TONES_MHZ) * 1e6, start=50, settle=SETTLE, count=COUNT)
    cycles = tones[0].stop + 10
    shift = transfer.modulation(tones, cycles)
    noise = np.random.default_rng(seed).normal(0.0, noise_ps * 1e-12, cycles)
    return tones, shift, first_order(shift, corner) + noise


def measured_bandwidth(tones, shift, output):
    results = transfer.transfer(tones, shift, output)
    return transfer.bandwidth([item["frequency"] for item in results], [item["gain_db"] for item in results])


# ==============================================================================
# Known first-order transfer
# ==============================================================================

def test_first_order_bandwidth_within_five_percent():
    assert measured_bandwidth(*record(15e6)) == pytest.approx(15e6, rel=0.05)


def test_doubled_bandwidth_is_told_apart():
    found = measured_bandwidth(*record(30e6))
    assert found == pytest.approx(30e6, rel=0.05)
    assert found != pytest.approx(15e6, rel=0.05)


def test_gain_and_phase_of_one_tone():
    tones, shift, output = record(15e6, noise_ps=0.0)
    results = transfer.transfer(tones, shift, output)
    low = results[0]
    assert low["frequency"] == pytest.approx(3e6)
    assert low["drive"] == pytest.approx(2e-12, rel=1e-3)
    assert low["gain_db"] == pytest.approx(-0.17, abs=0.05)
    assert -20 < low["phase_deg"] < 0


def test_never_below_three_db_fails():
    with pytest.raises(TransferError, match="never falls"):
        measured_bandwidth(*record(100e6))


def test_below_three_db_at_every_tone_fails():
    with pytest.raises(TransferError, match="every tone"):
        transfer.bandwidth([3e6, 10e6, 30e6], [-4.0, -8.0, -20.0])


def test_low_tone_below_three_db_before_a_peak_is_passed_over():
    found = transfer.bandwidth([3e6, 10e6, 16e6, 20e6], [-3.5, 4.0, 6.0, -9.0])
    assert 16e6 < found < 20e6


def test_last_crossing_is_taken():
    found = transfer.bandwidth([3e6, 6e6, 10e6, 16e6], [0.0, -4.0, 1.0, -9.0])
    assert 10e6 < found < 16e6


# ==============================================================================
# Sign and order of the phase
# ==============================================================================

def test_swapped_reference_and_output_fails():
    tones, shift, output = record(15e6)
    with pytest.raises(TransferError, match="never falls"):
        measured_bandwidth(tones, output, shift)


def test_negated_output_fails():
    tones, shift, output = record(15e6)
    with pytest.raises(TransferError, match="sign or order"):
        transfer.transfer(tones, shift, -output)


def test_output_phase_adds_the_reference_deviation_to_the_error():
    tones, shift, output = record(15e6)
    error = output - shift
    assert measured_bandwidth(tones, shift, transfer.output_phase(error, shift)) == pytest.approx(15e6, rel=0.05)
    with pytest.raises(TransferError, match="never falls"):
        measured_bandwidth(tones, shift, transfer.output_phase(-error, shift))


def test_walk_on_the_reference_is_part_of_the_input():
    tones = transfer.plan(np.array(TONES_MHZ) * 1e6, start=50, settle=SETTLE, count=COUNT)
    cycles = tones[0].stop + 10
    shift = transfer.modulation(tones, cycles)
    reference = transfer.reference_edges(cycles, 1e-9, shift, walk_rms=1e-12, seed=4)
    deviation = reference["edges"] - reference["grid"]
    assert measured_bandwidth(tones, deviation, first_order(deviation, 15e6)) == pytest.approx(15e6, rel=0.05)


# ==============================================================================
# Seeded jitter
# ==============================================================================

def test_walk_is_reproducible_and_of_the_stated_rms():
    first = transfer.walk(50000, 0.9e-12, seed=7)
    assert np.array_equal(first, transfer.walk(50000, 0.9e-12, seed=7))
    assert not np.array_equal(first, transfer.walk(50000, 0.9e-12, seed=8))
    assert np.std(np.diff(first)) == pytest.approx(0.9e-12, rel=0.02)


def test_reference_edges_carry_modulation_and_walk():
    tones = transfer.plan([10e6], start=0, settle=0, count=100)
    shift = transfer.modulation(tones, 100)
    edges = transfer.reference_edges(100, 1e-9, shift, walk_rms=1e-12, seed=2)
    assert np.allclose(edges["edges"] - edges["grid"], shift + edges["walk"], atol=1e-18)
    assert np.max(np.abs(shift)) == pytest.approx(2e-12, rel=0.01)
    assert edges["grid"][1] - edges["grid"][0] == pytest.approx(4e-9)


def test_plan_holds_whole_periods_in_one_window():
    tones = transfer.plan([3.1e6, 17.3e6], start=10, settle=20, count=997)
    assert {(tone.window.start, tone.window.stop) for tone in tones} == {(30, 1027)}
    for tone in tones:
        periods = tone.frequency * tone.count * transfer.REF_PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-9)


@pytest.mark.parametrize("frequencies", [[10e6, 20e6], [10e6, 15e6, 25e6], [5e6, 12e6, 19e6], [10e6, 30e6]])
def test_plan_refuses_tones_on_products_of_others(frequencies):
    with pytest.raises(TransferError, match="products"):
        transfer.plan(frequencies, start=0, settle=0, count=1000)


def test_each_tone_is_fitted_apart_from_the_others():
    tones = transfer.plan(np.array(TONES_MHZ) * 1e6, start=0, settle=0, count=COUNT)
    index = np.arange(COUNT)
    values = sum((k + 1) * 1e-12 * np.sin(2 * np.pi * tone.frequency * index * 4e-9 + 0.3 * k)
                 for k, tone in enumerate(tones))
    amplitudes, residual = transfer.tone_fit(values + 5e-12 + 1e-15 * index, [tone.frequency for tone in tones])
    assert [abs(value) for value in amplitudes] == pytest.approx([(k + 1) * 1e-12 for k in range(len(tones))],
                                                                 rel=1e-6)
    assert residual < 1e-18


# ==============================================================================
# Garbled input
# ==============================================================================

def test_not_finite_record_fails():
    tones, shift, output = record(15e6)
    output[tones[2].window.start + 5] = np.nan
    with pytest.raises(TransferError, match="not finite"):
        transfer.transfer(tones, shift, output)


def test_short_record_fails():
    tones, shift, output = record(15e6)
    with pytest.raises(TransferError, match="cover"):
        transfer.transfer(tones, shift[:-500], output[:-500])


def test_record_without_modulation_fails():
    tones, shift, output = record(15e6)
    with pytest.raises(TransferError, match="no modulation"):
        transfer.transfer(tones, np.zeros_like(shift), output)


@pytest.mark.parametrize("frequencies, gains", [
    ([3e6], [0.0]),
    ([3e6, 3e6, 30e6], [0.0, -1.0, -9.0]),
    ([3e6, 30e6], [0.0, float("nan")]),
    ([3e6, 30e6], ["a", -9.0]),
    ([3e6, 30e6], [0.0, -9.0, -12.0]),
])
def test_bandwidth_rejects_garbage(frequencies, gains):
    with pytest.raises(TransferError):
        transfer.bandwidth(frequencies, gains)


def test_walk_rejects_negative_rms():
    with pytest.raises(TransferError):
        transfer.walk(10, -1e-12, seed=1)
