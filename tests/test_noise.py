# ------------------------------------------------------------------------------
# tests/test_noise.py    jitter budget: integration, loop, detector gain, supply
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import noise
from bbpll.noise import BudgetError

FS = 250e6
T  = 4e-9


# ==============================================================================
# Integration of known spectra
# ==============================================================================

def test_flat_spectrum_over_the_band():
    grid = np.geomspace(1e4, 1e9, 9)
    density = np.full(grid.size, 2e-30)
    expected = 2e-30 * (125e6 - 100e3)
    assert noise.integrate(grid, density) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_ps(grid, density) == pytest.approx(math.sqrt(expected) * 1e12, rel=1e-9)


def test_inverse_square_slope_is_exact_on_a_coarse_grid():
    grid = np.geomspace(1e3, 1e9, 7)
    density = 1e-29 * (1e6 / grid) ** 2
    expected = 1e-29 * 1e12 * (1 / 100e3 - 1 / 125e6)
    assert noise.integrate(grid, density) == pytest.approx(expected, rel=1e-9)


def test_inverse_and_inverse_cube_slopes():
    grid = np.geomspace(1e3, 1e9, 5)
    assert noise.integrate(grid, 1e-20 / grid, 1e5, 1e7) == pytest.approx(1e-20 * math.log(100), rel=1e-9)
    cube = 1e-10 / grid ** 3
    assert noise.integrate(grid, cube, 1e5, 1e6) == pytest.approx(1e-10 / 2 * (1e5 ** -2 - 1e6 ** -2), rel=1e-9)


def test_band_edges_are_honoured():
    grid = np.array([1e3, 1e9])
    density = np.array([1.0, 1.0])
    assert noise.integrate(grid, density, 2e3, 3e3) == pytest.approx(1e3)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e9], [1.0]),
    ([1e3], [1.0]),
    ([1e9, 1e3], [1.0, 1.0]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e3, 1e9], [1.0, math.nan]),
    ([0.0, 1e9], [1.0, 1.0]),
    (["1e3", "x"], [1.0, 1.0]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(BudgetError):
        noise.integrate(frequency, density, 1e4, 1e5)


def test_band_outside_the_grid_fails():
    with pytest.raises(BudgetError):
        noise.integrate([1e6, 1e9], [1.0, 1.0])


def test_phase_noise_in_dbc():
    # -100 dBc/Hz at 6.5 GHz is S_phi = 2e-10 rad^2/Hz
    density = 2e-10 / (2 * math.pi * 6.5e9) ** 2
    assert noise.to_dbc(density) == pytest.approx(-100.0)


# ==============================================================================
# Sequences once a reference cycle
# ==============================================================================

def test_tone_rms_from_the_periodogram():
    count = 1024
    k = np.arange(count)
    tone = 3e-12 * np.sin(2 * math.pi * 128 * k / count)
    assert noise.band_rms(tone) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-9)
    assert noise.band_rms(2 * tone) == pytest.approx(2 * 3e-12 / math.sqrt(2), rel=1e-9)


def test_limit_cycle_at_the_nyquist_rate_is_inside_the_band():
    alternating = 1e-12 * (-1.0) ** np.arange(64)
    assert noise.band_rms(alternating) == pytest.approx(1e-12, rel=1e-9)


def test_slow_tone_below_the_band_is_left_out():
    count = 4096
    k = np.arange(count)
    slow = 5e-12 * np.sin(2 * math.pi * k / count)            # 61 kHz
    fast = 1e-12 * np.sin(2 * math.pi * 1000 * k / count)     # 61 MHz
    assert noise.band_rms(slow + fast) == pytest.approx(1e-12 / math.sqrt(2), rel=1e-6)


def test_periodogram_sums_to_the_variance():
    values = np.random.default_rng(7).normal(0, 2e-12, 500) + 1e-9
    frequency, density = noise.periodogram(values)
    assert np.sum(density) * FS / values.size == pytest.approx(np.var(values), rel=1e-9)


@pytest.mark.parametrize("sequence", [[1.0] * 4, [1.0, math.nan] * 8, [[1.0] * 8] * 2, ["a"] * 9])
def test_garbled_sequence_fails(sequence):
    with pytest.raises(BudgetError):
        noise.band_rms(sequence)


# ==============================================================================
# Bang-bang gain
# ==============================================================================

def test_bang_bang_gain_is_the_slope_of_the_mean_decision():
    sigma = 2e-12
    step = 1e-16
    slope = (math.erf(step / (sigma * math.sqrt(2))) - math.erf(-step / (sigma * math.sqrt(2)))) / (2 * step)
    assert noise.bang_bang_gain(sigma) == pytest.approx(slope, rel=1e-6)
    assert noise.bang_bang_gain(2 * sigma) == pytest.approx(slope / 2, rel=1e-6)


@pytest.mark.parametrize("sigma", [0.0, -1e-12, math.nan, math.inf])
def test_bang_bang_gain_of_bad_sigma_fails(sigma):
    with pytest.raises(BudgetError):
        noise.bang_bang_gain(sigma)


# ==============================================================================
# Loop filtering of known spectra
# ==============================================================================

def impulse_response(gain, alpha, beta, source, cycles=4000):
    """Timing error after a unit input at cycle 0, from the loop's own recursion.

    source "detector" adds the unit to the decision input, "dco" to the
    timing error itself (one cycle of excess DCO time).
    """
    x = np.zeros(cycles + 2)
    decision = np.zeros(cycles + 2)
    integral = 0.0
    code = 0.0
    for k in range(cycles + 1):
        noise_in = 1.0 if (source == "detector" and k == 0) else 0.0
        decision[k] = gain * (x[k] + noise_in)
        drift = 1.0 if (source == "dco" and k == 0) else 0.0
        x[k + 1] = x[k] - code + drift
        # the code of the next cycle follows this cycle's decision
        integral += alpha * decision[k]
        code = integral + beta * decision[k]
    return x[:cycles]


@pytest.mark.parametrize("alpha", [0.0, 1 / 16])
def test_detector_noise_through_the_closed_loop(alpha):
    fine_step, sigma = 7e-4, 3e-12
    gain = noise.bang_bang_gain(sigma)
    g = T * fine_step * gain
    response = impulse_response(g, alpha, 1.0, "detector")
    expected = np.sum(response ** 2)
    grid = np.linspace(1.0, FS / 2, 400001)
    closed, _ = noise.transfers(grid, gain, fine_step, alpha=alpha)
    # white detector noise of unit variance per decision: density 2 T
    integral = np.trapezoid(closed * 2 * T, grid)
    assert integral == pytest.approx(expected, rel=2e-3)


def test_dco_random_walk_through_the_closed_loop():
    fine_step, sigma = 7e-4, 3e-12
    gain = noise.bang_bang_gain(sigma)
    g = T * fine_step * gain
    response = impulse_response(g, 1 / 16, 1.0, "dco")
    expected = np.sum(response ** 2)
    grid = np.linspace(1.0, FS / 2, 400001)
    _, error = noise.transfers(grid, gain, fine_step)
    walk = 2 * T / np.abs(1 - np.exp(-2j * math.pi * grid * T)) ** 2
    assert np.trapezoid(error * walk, grid) == pytest.approx(expected, rel=2e-3)


def test_closed_loop_limits():
    gain = noise.bang_bang_gain(3e-12)
    closed, error = noise.transfers(np.array([1e3, 125e6]), gain, 7e-4)
    assert closed[0] == pytest.approx(1.0, abs=1e-6)
    assert error[0] < 1e-9
    # at the Nyquist rate z = -1, where the loop gain is real
    loop = T * 7e-4 * gain * (1 + 1 / 32) / 2
    assert error[1] == pytest.approx(1 / (1 + loop) ** 2, rel=1e-9)


def test_bandwidth_falls_with_sigma():
    wide = noise.bandwidth(noise.bang_bang_gain(2e-12), 7e-4)
    narrow = noise.bandwidth(noise.bang_bang_gain(8e-12), 7e-4)
    assert 1e6 < narrow < wide


def test_bad_loop_parameters_fail():
    with pytest.raises(BudgetError):
        noise.open_loop([1e6], -1.0, 7e-4)
    with pytest.raises(BudgetError):
        noise.open_loop([1e6], 1e11, 0.0)


# ==============================================================================
# Sources and the self-consistent budget
# ==============================================================================

def test_dco_density_slopes():
    f = np.array([1e5, 1e6])
    white = noise.dco_density(f, 1e-15, 0.0)
    assert white[0] / white[1] == pytest.approx(100.0)
    assert white[1] == pytest.approx(1e-15 / (2 * math.pi * 1e6) ** 2)
    flicker = noise.dco_density(f, 0.0, 1e-11)
    assert flicker[0] / flicker[1] == pytest.approx(1000.0)


def test_detector_density_is_the_variance_per_decision():
    grid = np.array([1e3, FS / 2])
    density = noise.detector_density(grid, 1e-12)
    assert noise.integrate(grid, density, 1e3, FS / 2) == pytest.approx(1e-24 * (1 - 1e3 / (FS / 2)) * 1.0,
                                                                      rel=1e-9)


def test_budget_with_the_limit_cycle_alone():
    result = noise.solve(0.0, 0.0, 0.0, 0.0, 3e-12, 7e-4)
    assert result["total"] == pytest.approx(3e-12)
    assert result["sigma"] == pytest.approx(3e-12)
    assert result["parts"]["dco_thermal"] == 0.0


def test_budget_is_self_consistent():
    white = 8e-16
    result = noise.solve(white, 0.0, 0.2e-12, 0.0, 3e-12, 7e-4)
    grid = result["grid"]
    closed, error = noise.transfers(grid, result["gain"], 7e-4)
    seen = 3e-12 ** 2 + noise.integrate(grid, error * (noise.dco_density(grid, white, 0.0)
                                                       + noise.detector_density(grid, 0.2e-12)),
                                        noise.GRID_LOW, noise.F_HIGH)
    assert result["sigma"] == pytest.approx(math.sqrt(seen), rel=1e-6)
    parts = result["parts"]
    assert result["total"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())))
    assert parts["dco_thermal"] > parts["detector"] > 0


def test_more_dco_noise_more_jitter():
    quiet = noise.solve(1e-16, 0.0, 0.0, 0.0, 3e-12, 7e-4)
    loud = noise.solve(4e-16, 0.0, 0.0, 0.0, 3e-12, 7e-4)
    assert loud["parts"]["dco_thermal"] > 1.8 * quiet["parts"]["dco_thermal"]


def test_budget_without_a_limit_cycle_fails():
    with pytest.raises(BudgetError):
        noise.solve(1e-16, 0.0, 0.0, 0.0, 0.0, 7e-4)
    with pytest.raises(BudgetError):
        noise.solve(1e-16, 0.0, 0.0, 0.0, math.nan, 7e-4)


# ==============================================================================
# Limit-cycle model
# ==============================================================================

def test_uniform_table_holds_the_lock_code_and_step():
    from bbpll.model_deck import table_frequency
    table = noise.uniform_table(16, 142, 6.5e9, 8e-4)
    codes = np.arange(138, 147)
    frequency = table_frequency(table, np.full(codes.size, 16), codes)
    assert frequency[4] == pytest.approx(6.5e9, rel=1e-9)
    assert frequency[1:] / frequency[:-1] - 1 == pytest.approx(np.full(8, 8e-4), rel=1e-6)


@pytest.mark.parametrize("band, fine, frequency, step", [
    (32, 142, 6.5e9, 8e-4), (16, 256, 6.5e9, 8e-4), (16, 142, -1.0, 8e-4), (16, 142, 6.5e9, 0.0)])
def test_uniform_table_out_of_range_fails(band, fine, frequency, step):
    with pytest.raises(BudgetError):
        noise.uniform_table(band, fine, frequency, step)


def test_worst_limit_cycle_in_both_orders():
    k = np.arange(64)
    small = 1e-12 * np.sin(2 * math.pi * k / 8)
    large = 3e-12 * np.sin(2 * math.pi * k / 8)
    index, worst, values = noise.worst_rms([small, large])
    assert (index, worst) == (1, pytest.approx(3e-12 / math.sqrt(2)))
    index, worst, values = noise.worst_rms([large, small])
    assert (index, worst) == (0, pytest.approx(3e-12 / math.sqrt(2)))
    assert values[1] == pytest.approx(1e-12 / math.sqrt(2))
    with pytest.raises(BudgetError):
        noise.worst_rms([])


# ==============================================================================
# Supply noise
# ==============================================================================

KV = 19.5e9      # 3% of 6.5 GHz per 10 mV


def flat(frequency):
    return np.ones_like(frequency)


def test_supply_jitter_of_a_free_running_dco():
    # 1 mV rms flat from 100 kHz to 125 MHz: fractional frequency 3e-3 rms,
    # timing density (KV/f0)^2 S_v / (2 pi f)^2
    density = 1e-6 / (125e6 - 100e3)
    expected = KV / 6.5e9 / (2 * math.pi) * math.sqrt(density * (1 / 100e3 - 1 / 125e6))
    assert noise.supply_jitter(KV, 1e-3, flat) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(135.0e-12, rel=1e-2)


def test_supply_jitter_scales_with_the_gain_and_the_noise():
    single = noise.supply_jitter(KV, 1e-3, flat)
    assert noise.supply_jitter(2 * KV, 1e-3, flat) == pytest.approx(2 * single, rel=1e-9)
    assert noise.supply_jitter(-KV, 1e-3, flat) == pytest.approx(single, rel=1e-9)
    assert noise.supply_jitter(KV, 0.5e-3, flat) == pytest.approx(single / 2, rel=1e-9)


def test_supply_tone_free_running():
    # peak x = KV A / (2 pi fm f0)
    expected = KV * 1e-3 / (2 * math.pi * 50e6 * 6.5e9)
    assert noise.supply_tone(KV, 1e-3, 50e6, flat) == pytest.approx(expected, rel=1e-12)
    assert noise.supply_tone(2 * KV, 1e-3, 50e6, flat) == pytest.approx(2 * expected, rel=1e-12)
    assert noise.supply_tone(KV, 1e-3, 100e6, flat) == pytest.approx(expected / 2, rel=1e-12)


def test_supply_tone_through_the_loop():
    # sigma 20 ps and a 2e-4 step give a loop near 3 MHz
    gain = noise.bang_bang_gain(20e-12)
    error = noise.error_transfer(gain, 2e-4)
    assert 1e6 < noise.bandwidth(gain, 2e-4) < 5e6
    inside = noise.supply_tone(KV, 1e-3, 10e3, error) / noise.supply_tone(KV, 1e-3, 10e3, flat)
    outside = noise.supply_tone(KV, 1e-3, 100e6, error) / noise.supply_tone(KV, 1e-3, 100e6, flat)
    assert inside < 0.02
    assert outside == pytest.approx(1.0, abs=0.05)
    assert noise.supply_jitter(KV, 1e-3, error) < 0.5 * noise.supply_jitter(KV, 1e-3, flat)


def test_solve_takes_small_supply_noise_as_the_linear_figure():
    sources = (8e-16, 0.0, 0.2e-12, 0.0, 3e-12)
    quiet = noise.solve(*sources, 7e-4)
    rms = 1e-7
    loaded = noise.solve(*sources, 7e-4, supply_white=noise.supply_rate(KV, rms))
    linear = noise.supply_jitter(KV, rms, noise.error_transfer(quiet["gain"], 7e-4))
    assert "supply" not in quiet["parts"]
    assert loaded["parts"]["supply"] == pytest.approx(linear, rel=0.02)
    assert loaded["total"] > quiet["total"]


def test_supply_tolerance_reaches_the_limit():
    sources = (8e-16, 0.0, 0.2e-12, 0.0, 1.5e-12)
    rms = noise.supply_tolerance(KV, 5e-12, sources, 2e-4)
    total = noise.solve(*sources, 2e-4, supply_white=noise.supply_rate(KV, rms))["total"]
    assert total == pytest.approx(5e-12, rel=0.03)
    assert noise.supply_tolerance(2 * KV, 5e-12, sources, 2e-4) == pytest.approx(rms / 2, rel=0.03)
    assert noise.supply_tolerance(KV, 1e-12, sources, 2e-4) == 0.0
    with pytest.raises(BudgetError):
        noise.supply_tolerance(KV, math.nan, sources, 2e-4)


@pytest.mark.parametrize("kv, volts, error", [
    (math.nan, 1e-3, flat),
    ("19.5e9", 1e-3, flat),
    (KV, -1e-3, flat),
    (KV, None, flat),
    (KV, 1e-3, None),
    (KV, 1e-3, lambda f: -np.ones_like(f)),
    (KV, 1e-3, lambda f: np.ones(3)),
    (KV, 1e-3, lambda f: np.full_like(f, np.nan)),
    (KV, 1e-3, lambda f: ["x"] * len(f)),
])
def test_garbled_supply_input_fails(kv, volts, error):
    with pytest.raises(BudgetError):
        noise.supply_jitter(kv, volts, error)
    with pytest.raises(BudgetError):
        noise.supply_tone(kv, volts, 50e6, error)


@pytest.mark.parametrize("frequency", [0.0, -50e6, math.inf, None])
def test_supply_tone_at_a_bad_frequency_fails(frequency):
    with pytest.raises(BudgetError):
        noise.supply_tone(KV, 1e-3, frequency, flat)
