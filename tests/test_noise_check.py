# ------------------------------------------------------------------------------
# tests/test_noise_check.py    accumulated jitter, conversions and sources
# ------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from bbpll import noise, noise_check
from bbpll.noise_check import CheckError

PERIOD = 1 / 6.5e9
RATE   = 1e-16
VALUES = dict(process="tt", vdd=0.7, temp=25, rscale=1.0, cscale=1.0, wire=1)


def walks(rate, seeds=8, edges=4000, seed=7, edge_noise=0.0, drift=0.0):
    """Excess times of random walks of rate c with optional white edge noise and a common drift."""
    generator = np.random.default_rng(seed)
    steps = generator.normal(0.0, math.sqrt(rate * PERIOD), (seeds, edges))
    steps[:, 0] = 0.0
    common = drift * PERIOD * np.arange(edges)
    return [np.cumsum(row) + common + generator.normal(0.0, edge_noise, edges) for row in steps]


# ==============================================================================
# Accumulated jitter of known random walks
# ==============================================================================

def test_random_walk_of_known_rate():
    estimate = noise_check.rate_estimate(walks(RATE), PERIOD)
    assert estimate["rate"] == pytest.approx(RATE, rel=0.04)
    assert estimate["error"] < 0.04 * RATE
    assert estimate["fit"] == pytest.approx(RATE, rel=0.1)
    assert noise_check.dbc(estimate["rate"], 6.5e9) == pytest.approx(noise_check.dbc(RATE, 6.5e9), abs=0.17)
    ratio = estimate["pooled"][99] / (RATE * 100 * PERIOD)
    assert ratio == pytest.approx(1.0, abs=0.15)


def test_factor_two_in_the_rate_is_seen():
    single = noise_check.rate_estimate(walks(RATE), PERIOD)["rate"]
    double = noise_check.rate_estimate(walks(2 * RATE, seed=8), PERIOD)["rate"]
    assert 10 * math.log10(double / single) == pytest.approx(3.01, abs=0.25)


def test_edge_noise_and_common_drift_do_not_count():
    clean = noise_check.rate_estimate(walks(RATE, seed=9), PERIOD)["rate"]
    spoilt = noise_check.rate_estimate(walks(RATE, seed=9, edge_noise=0.1e-12, drift=50e-6), PERIOD)
    assert spoilt["rate"] == pytest.approx(clean, rel=0.05)
    assert spoilt["drift"] == pytest.approx(50e-6, rel=0.2)


def test_period_rate_counts_a_step_split_over_two_cycles():
    # each shift lands 70/30 in two successive periods, as a kick does while
    # the amplitude recovers; the long-run rate is still c
    generator = np.random.default_rng(11)
    shifts = generator.normal(0.0, math.sqrt(RATE * PERIOD), 20001)
    periods = 0.7 * shifts[1:] + 0.3 * shifts[:-1]
    excess = np.concatenate([[0.0], np.cumsum(periods)])
    assert noise_check.period_rate(excess, PERIOD) == pytest.approx(RATE, rel=0.05)
    assert noise_check.period_rate(excess, PERIOD, memory=0) == pytest.approx(0.58 * RATE, rel=0.05)


def test_edge_noise_biases_the_period_variance_alone():
    walk = walks(RATE, seeds=1, edges=20000, seed=12, edge_noise=0.1e-12)[0]
    assert noise_check.period_rate(walk, PERIOD) == pytest.approx(RATE, rel=0.08)
    assert noise_check.period_rate(walk, PERIOD, memory=0) > 2 * RATE


def test_excess_times_pair_the_edges():
    clean = np.arange(40) * PERIOD
    walk = np.cumsum(np.full(40, 1e-15))
    excess = noise_check.excess_times(clean + walk, clean, PERIOD, skip=10)
    assert excess.size == 30
    assert excess[0] == 0.0
    assert excess[-1] == pytest.approx(29e-15, rel=1e-6)
    assert noise_check.excess_times(clean, clean + walk, PERIOD, skip=10)[-1] == pytest.approx(-29e-15, rel=1e-6)


def test_missing_slipped_or_garbled_edges_fail():
    clean = np.arange(40) * PERIOD
    with pytest.raises(CheckError):
        noise_check.excess_times(np.delete(clean, 20), clean, PERIOD, skip=10)
    with pytest.raises(CheckError):
        noise_check.excess_times(clean[:30], clean, PERIOD, skip=10)
    with pytest.raises(CheckError):
        noise_check.excess_times(clean + np.where(np.arange(40) > 25, PERIOD / 3, 0), clean, PERIOD, skip=10)
    with pytest.raises(CheckError):
        noise_check.excess_times(np.where(np.arange(40) == 5, np.nan, clean), clean, PERIOD, skip=10)
    with pytest.raises(CheckError):
        noise_check.excess_times(clean[::-1], clean, PERIOD, skip=10)
    with pytest.raises(CheckError):
        noise_check.excess_times(clean[:12], clean[:12], PERIOD, skip=10)


def test_identical_seeds_or_a_single_seed_fail():
    run = walks(RATE, seeds=1, edges=200)[0]
    with pytest.raises(CheckError):
        noise_check.rate_estimate([run, run.copy()], PERIOD)
    with pytest.raises(CheckError):
        noise_check.rate_estimate([run], PERIOD)
    with pytest.raises(CheckError):
        noise_check.lag_variance(run, [0, 1])


# ==============================================================================
# Conversions
# ==============================================================================

def test_phase_noise_of_a_known_rate():
    # L = f0^2 c / df^2 = (6.5e9)^2 1e-16 / 1e12
    assert noise_check.dbc(1e-16, 6.5e9) == pytest.approx(10 * math.log10(4.225e-9), abs=1e-9)
    assert noise_check.dbc(1e-16, 6.5e9, offset=2e6) == pytest.approx(noise_check.dbc(1e-16, 6.5e9) - 6.0206,
                                                                      abs=1e-4)
    assert noise_check.rate_from_dbc(noise_check.dbc(3e-17, 6.5e9), 6.5e9) == pytest.approx(3e-17, rel=1e-12)
    with pytest.raises(CheckError):
        noise_check.dbc(-1e-16, 6.5e9)


def test_rate_agrees_with_the_budgets_density():
    # the budget's white rate density is one-sided, so c is half of it
    white = 3e-16
    level = float(noise.to_dbc(noise.dco_density(np.array([1e6]), white, 0.0))[0])
    assert noise_check.dbc(noise_check.rate_from_white(white), noise.F_OUT) == pytest.approx(level, abs=1e-9)


def test_jitter_figure_of_merit_and_bound():
    assert noise_check.accumulated(1e-16, 4e-9) == pytest.approx(math.sqrt(4e-25), rel=1e-12)
    assert noise_check.fom(-83.74, 6.5e9, 0.49e-3) == pytest.approx(-83.74 - 76.2583 - 3.0980, abs=1e-3)
    bound = 10 * math.log10(8 / 3 * 4 / 3 * 1.380649e-23 * 298.15 / 1e-3)
    assert noise_check.ring_bound(25) == pytest.approx(bound, abs=1e-9)
    assert noise_check.ring_bound(110) - noise_check.ring_bound(25) == pytest.approx(
        10 * math.log10(383.15 / 298.15), abs=1e-9)
    with pytest.raises(CheckError):
        noise_check.fom(-83.7, 6.5e9, 0.0)


def test_random_walk_gives_the_phase_noise_of_its_periodogram():
    # the periods of a walk are white; their density, integrated to the
    # excess time, gives the budget's L(f) on the same definition
    generator = np.random.default_rng(3)
    periods = generator.normal(0.0, math.sqrt(RATE * PERIOD), 2 ** 18)
    frequency, density = noise.periodogram(periods, 1 / PERIOD)
    band = (frequency > 1e6) & (frequency < 1e9)
    timing = density[band] / (2 * math.pi * frequency[band] * PERIOD) ** 2
    at_1mhz = np.mean(timing * frequency[band] ** 2) / 1e12
    assert float(noise.to_dbc(at_1mhz, 6.5e9)) == pytest.approx(noise_check.dbc(RATE, 6.5e9), abs=0.05)


# ==============================================================================
# Noise source and its density
# ==============================================================================

def test_held_gaussian_sequence_has_the_intended_density():
    interval = 1.5e-12
    generator = np.random.default_rng(5)
    amplitude = 2e-11
    samples = generator.normal(0.0, amplitude * noise_check.unit_sigma(interval), 40000)
    overall, low = noise_check.density_ratios(samples, interval, amplitude ** 2)
    assert overall == pytest.approx(1.0, abs=0.03)
    assert low == pytest.approx(1.0, abs=0.06)
    doubled, _ = noise_check.density_ratios(samples * math.sqrt(2), interval, amplitude ** 2)
    assert doubled == pytest.approx(2.0, abs=0.06)
    assert noise_check.kurtosis(samples) == pytest.approx(3.0, abs=0.1)
    assert noise_check.kurtosis(generator.uniform(-1, 1, 40000)) == pytest.approx(1.8, abs=0.05)


def test_held_samples_read_the_middle_of_each_hold():
    interval = 1e-12
    time = np.repeat(np.arange(6) * interval, 2)[1:]
    value = np.repeat([3.0, 1.0, 4.0, 1.0, 5.0, 9.0], 2)[:-1]
    assert list(noise_check.held_samples(time, value, interval, 4)) == [3.0, 1.0, 4.0, 1.0]
    with pytest.raises(CheckError):
        noise_check.held_samples(time, value, interval, 9)


def test_amplitude_table_wraps_one_turn():
    table = noise_check.amplitude_table([0.5, -2.0, 2.5], [4.0, 1.0, 9.0])
    phases = [phase for phase, _ in table]
    assert phases[0] < -math.pi and phases[-1] > math.pi
    assert np.all(np.diff(phases) > 0)
    assert [amplitude for _, amplitude in table] == [3.0, 1.0, 2.0, 3.0, 1.0]
    with pytest.raises(CheckError):
        noise_check.amplitude_table([0.5, -2.0, 2.5], [4.0, -1.0, 9.0])
    with pytest.raises(CheckError):
        noise_check.amplitude_table([0.5, 0.5, 2.5], [4.0, 1.0, 9.0])


def test_noiseless_deck_keeps_the_breakpoints(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco\n.ends\n")
    table = noise_check.amplitude_table([-2.0, 0.0, 2.0], [1e-22, 2e-22, 1e-22])
    tables = {node: table for node in ("n1", "n2", "n3")}
    noisy = noise_check.ring_deck(VALUES, 16, 135, netlist, tables, 1.5e-12, 30e-9, seed=3)
    clean = noise_check.ring_deck(VALUES, 16, 135, netlist, tables, 1.5e-12, 30e-9, seed=3, noisy=False)
    noisy_lines, clean_lines = noisy.split("\n"), clean.split("\n")
    assert len(noisy_lines) == len(clean_lines)
    changed = [(a, b) for a, b in zip(noisy_lines, clean_lines) if a != b]
    assert len(changed) == 4
    assert all("trrandom(2 1.500000e-12 0 0.000000e+00 0)" in b for _, b in changed[1:])
    assert ".options seed=3" in noisy and ".options seed=3" in clean
    with pytest.raises(CheckError):
        noise_check.ring_deck(VALUES, 16, 135, netlist, {"n1": table}, 1.5e-12, 30e-9, seed=3)
    with pytest.raises(CheckError):
        noise_check.ring_deck(VALUES, 16, 135, netlist, tables, 1.5e-12, 30e-9, seed=0)


def test_ring_phase_turns_once_a_cycle():
    time = np.linspace(0, 5 * PERIOD, 3001)
    nodes = {f"n{k + 1}": 0.35 + 0.35 * np.tanh(3 * np.sin(2 * math.pi * time / PERIOD - 2 * math.pi * k / 3))
             for k in range(3)}
    clock = nodes["n1"]
    noise_check.check_phase_turns(time, nodes, clock, 0.35)
    points = noise_check.cycle_points(time, nodes, clock, 0.35, 12)
    angles = np.unwrap([angle for _, angle, _ in points])
    assert np.all(np.abs(np.diff(angles)) == pytest.approx(2 * math.pi / 12, abs=0.15))
    turned = np.where(time < 2.6 * PERIOD, time, 5.2 * PERIOD - time)
    back = {f"n{k + 1}": 0.35 + 0.35 * np.tanh(3 * np.sin(2 * math.pi * turned / PERIOD - 2 * math.pi * k / 3))
            for k in range(3)}
    with pytest.raises(CheckError):
        noise_check.check_phase_turns(time, back, back["n1"], 0.35)


# ==============================================================================
# Noise bench summary
# ==============================================================================

SUMMARY = dict(band=16, fine=135, codes=[134, 135, 136], frequencies=[6.49e9, 6.5e9, 6.51e9],
               track_frequencies=[6.499e9, 6.5e9, 6.501e9], dco_white=2e-16, dco_flicker=1e-11,
               detector=dict(sigma=1.6e-14, flicker=0.0), parts=dict(dco_thermal=1.0e-12, quantisation=1.6e-12),
               sensitivity={node: [[0.1, 0.4, 0.7], [1e3, -2e3, 1e3]] for node in ("n1", "n2", "n3")})


def test_summary_is_read_and_its_budget_replays(tmp_path):
    path = tmp_path / "noise_summary.json"
    path.write_text(json.dumps(SUMMARY))
    summary = noise_check.bench_summary(path)
    assert summary["frequency"] == 6.5e9
    assert summary["track_step"] == pytest.approx(6.5 / 6.499 - 1, rel=1e-9)
    budget = noise.solve(2e-16, 1e-11, 1.6e-14, 0.0, 1.6e-12, summary["track_step"])
    assert noise_check.loop_thermal(summary, 1e-16) == pytest.approx(budget["parts"]["dco_thermal"], rel=1e-12)


def test_bench_isf_with_known_densities(tmp_path):
    path = tmp_path / "noise_summary.json"
    path.write_text(json.dumps(SUMMARY))
    sensitivity = noise_check.bench_summary(path)["sensitivity"]
    fractions = np.arange(24) / 24
    flat = {node: np.full(24, 1e-22) for node in ("n1", "n2", "n3")}
    # trapezoid cycle mean of h^2 over 0.1, 0.4, 0.7: 1.9e6 C^-2 s^2, times three nodes
    assert noise_check.replay_white(sensitivity, fractions, flat) == pytest.approx(3 * 1.9e6 * 1e-22, rel=1e-12)
    ramp = {node: 1e-22 * (1 + fractions) for node in flat}
    assert noise_check.replay_white(sensitivity, fractions, ramp) > 1.2 * 3 * 1.9e6 * 1e-22


@pytest.mark.parametrize("change", [dict(dco_white=None), dict(dco_white=-1.0), dict(parts={}),
                                    dict(fine=200), dict(detector="x")])
def test_missing_or_garbled_summary_fails(tmp_path, change):
    path = tmp_path / "noise_summary.json"
    broken = dict(SUMMARY, **change)
    path.write_text(json.dumps({key: value for key, value in broken.items() if value is not None}))
    with pytest.raises(CheckError):
        noise_check.bench_summary(path)
    path.write_text("{ not json")
    with pytest.raises(CheckError):
        noise_check.bench_summary(path)
    with pytest.raises(CheckError):
        noise_check.bench_summary(tmp_path / "absent.json")
