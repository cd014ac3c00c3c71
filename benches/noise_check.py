#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/noise_check.py    transient cross-check of the DCO phase noise
# ------------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import dco, device_noise, isf, noise_check, picks, spice  # noqa: E402
from bbpll.waveform import WaveformError, crossings  # noqa: E402


def _noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches/noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NOISE_BENCH = _noise_bench()

# Sample interval of the noise and largest solver step, as steps a DCO cycle.
# Each setting has its own seeds and its own noiseless run.
SETTINGS = {50:  (1, 2, 3, 4, 5, 6, 7, 8, 9, 10),
            100: (101, 102, 103, 104, 105, 106)}

MEASURED_CYCLES = 130
BIAS_CYCLES     = 8          # noiseless start-up run for the bias points
BIAS_PHASES     = 24         # bias points a cycle, each at every ring node
WORKERS         = 2

# source density check
SOURCE_AMPLITUDE = 1e-11     # A/sqrt(Hz)
SOURCE_SAMPLES   = 40000
SOURCE_SEED      = 1
DENSITY_TOLERANCE = 0.05     # all bins; the lowest tenth gets twice this
KURTOSIS_TOLERANCE = 0.3


# ==============================================================================
# Source density
# ==============================================================================

def source_check(values, interval, folder, account):
    text, stop = noise_check.resistor_deck(values, SOURCE_AMPLITUDE, interval, SOURCE_SAMPLES, SOURCE_SEED)
    NOISE_BENCH.run(text, folder, "source", account, "source density", "source.txt", tstop=stop)
    table = isf.read_table(Path(folder) / "source.txt", 2)
    volts = noise_check.held_samples(table[:, 0], table[:, 1], interval, SOURCE_SAMPLES)
    resistance = 1e3 * float(values["rscale"])
    overall, low = noise_check.density_ratios(volts, interval, SOURCE_AMPLITUDE ** 2 * resistance ** 2)
    shape = noise_check.kurtosis(volts)
    if abs(overall - 1) > DENSITY_TOLERANCE or abs(low - 1) > 2 * DENSITY_TOLERANCE:
        raise noise_check.CheckError(f"source density off its intended value: {overall:.3f} over all bins, "
                                     f"{low:.3f} over the lowest tenth")
    if abs(shape - 3) > KURTOSIS_TOLERANCE:
        raise noise_check.CheckError(f"source kurtosis {shape:.2f} is not Gaussian")
    return overall, low, shape


# ==============================================================================
# Bias points and source tables
# ==============================================================================

def source_tables(values, band, fine, period, folder, netlist, account):
    """Amplitude tables of the three ring nodes against the ring phase."""
    interval = period / min(SETTINGS)
    stop = BIAS_CYCLES * period
    flat = noise_check.amplitude_table([-2.0, 0.0, 2.0], [0.0, 0.0, 0.0])
    text = noise_check.ring_deck(values, band, fine, netlist, {node: flat for node in isf.NODES}, interval, stop,
                                 seed=1, noisy=False, data="bias_run.txt",
                                 saved="v(ck_div) " + " ".join(f"v(x1.{node})" for node in isf.NODES))
    NOISE_BENCH.run(text, folder, "bias_run", account, "bias points", "bias_run.txt", tstop=stop)
    table = isf.read_table(Path(folder) / "bias_run.txt", 5)
    nodes = {node: table[:, 2 + k] for k, node in enumerate(isf.NODES)}
    level = float(values["vdd"]) / 2
    noise_check.check_phase_turns(table[:, 0], nodes, table[:, 1], level)
    points = noise_check.cycle_points(table[:, 0], nodes, table[:, 1], level, BIAS_PHASES)

    requests = [(node, levels) for node in isf.NODES for _, _, levels in points]
    sources, cpu, devices = device_noise.dco_sources(values, band, fine, requests, netlist, folder,
                                                     name="check_bias")
    account.add("device noise", cpu, 0.0, devices)
    angles = [angle for _, angle, _ in points]
    tables, densities = {}, {}
    for k, node in enumerate(isf.NODES):
        white = [sum(white for _, white in sources[k * BIAS_PHASES + index].values())
                 for index in range(BIAS_PHASES)]
        tables[node] = noise_check.amplitude_table(angles, white)
        densities[node] = np.array(white)
    return tables, densities, points


# ==============================================================================
# Jitter runs
# ==============================================================================

def jitter_runs(values, band, fine, period, tables, steps, seeds, folder, netlist, account):
    """Excess times of each seed against the noiseless run, and the noiseless table."""
    interval = period / steps
    stop = (noise_check.SETTLE_CYCLES + MEASURED_CYCLES + 2) * period
    level = float(values["vdd"]) / 2

    def one(item):
        seed, noisy = item
        name = f"jitter_{steps}_{'s' + str(seed) if noisy else 'clean'}"
        saved = "v(ck_div)" if noisy else "v(ck_div) i(vdda)"
        text = noise_check.ring_deck(values, band, fine, netlist, tables, interval, stop, seed, noisy,
                                     data=f"{name}.txt", saved=saved)
        NOISE_BENCH.run(text, folder, name, account, f"jitter runs, {steps} steps a cycle", f"{name}.txt",
                        tstop=stop)
        table = isf.read_table(Path(folder) / f"{name}.txt", 2 if noisy else 3)
        return table

    items = [(seeds[0], False)] + [(seed, True) for seed in seeds]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tables_out = list(pool.map(one, items))
    clean = tables_out[0]
    clean_edges = crossings(clean[:, 0], clean[:, 1], level, "rise")
    kept = clean_edges[noise_check.SETTLE_CYCLES:]
    if kept.size < 2:
        raise noise_check.CheckError("the noiseless run has too few edges")
    measured = (kept[-1] - kept[0]) / (kept.size - 1)
    runs = []
    for table in tables_out[1:]:
        edges = crossings(table[:, 0], table[:, 1], level, "rise")
        runs.append(noise_check.excess_times(edges, clean_edges, measured))
    return runs, clean, kept, measured


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--noise-summary", required=True, help="noise_summary.json of a noise bench run")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    values = spice.corner(arguments.corner)
    bench = noise_check.bench_summary(arguments.noise_summary)
    folder = spice.run_folder("noise_check")
    netlist = spice.netlist()
    account = NOISE_BENCH.Account()
    vdd = float(values["vdd"])

    print("# transient with seeded noise currents at the ring nodes, sized from .noise at bias points")
    print("# device noise from BSIM-CMG default parameters, white part only, flicker left out")

    band, guess, points = NOISE_BENCH.find_code(values, folder, netlist, account)
    codes, frequencies, fine = NOISE_BENCH.fine_sweep(values, band, guess, folder, netlist, account)
    f0 = frequencies[codes.index(fine)]
    period = 1 / f0
    print(f"# lock code: band {band}, fine {fine} after {points} point runs, {f0 / 1e9:.4f} GHz")
    if (band, fine) != (bench["band"], bench["fine"]):
        raise noise_check.CheckError(f"the noise bench ran at band {bench['band']}, fine {bench['fine']}, "
                                     f"this check at band {band}, fine {fine}")

    overall, low, shape = source_check(values, period / min(SETTINGS), folder, account)
    print(f"# source density over intended: {overall:.4f} (all bins), {low:.4f} (lowest tenth), "
          f"kurtosis {shape:.3f}")

    tables, densities, bias = source_tables(values, band, fine, period, folder, netlist, account)
    for node in isf.NODES:
        print(f"# {node} white density, A^2/Hz, at phases 0, 1/{BIAS_PHASES}, ...: "
              + " ".join(f"{value:.3e}" for value in densities[node]))

    results, periods = {}, {}
    for steps, seeds in SETTINGS.items():
        runs, clean, kept, measured = jitter_runs(values, band, fine, period, tables, steps, seeds, folder,
                                                  netlist, account)
        results[steps] = estimate = noise_check.rate_estimate(runs, measured)
        periods[steps] = measured
        if steps == min(SETTINGS):
            power = noise_check.supply_power(clean[:, 0], clean[:, 2], vdd, kept[0], kept[-1])
        print(f"# {steps} steps a cycle, noiseless run at {1e-9 / measured:.4f} GHz, c by seed (fs): "
              + " ".join(f"{rate * 1e15:.3f}" for rate in estimate["rates"]))
        print(f"# {steps} steps a cycle, pooled var_k/(c k T) at k = 1, 10, 50, 100: "
              + " ".join(f"{estimate['pooled'][k - 1] / (estimate['rate'] * k * measured):.3f}"
                         for k in (1, 10, 50, 100) if k <= estimate["lags"][-1]))

    base, half = results[min(SETTINGS)], results[max(SETTINGS)]
    bench_rate = noise_check.rate_from_white(bench["white"])
    replayed = noise_check.loop_thermal(bench, bench_rate)
    if abs(replayed / bench["thermal"] - 1) > 1e-4:
        raise noise_check.CheckError(f"the noise bench's budget replayed gives {replayed * 1e12:.4f} ps of DCO "
                                     f"thermal jitter, not its own {bench['thermal'] * 1e12:.4f} ps")
    target = NOISE_BENCH.TARGET_HZ
    bench_white_dbc, bench_total_dbc = noise_check.white_level(bench["white"], bench["flicker"], target)
    check_dbc = noise_check.dbc(base["rate"], target)
    figures = {
        "band": band,
        "fine": fine,
        "f_lock_ghz": f0 / 1e9,
        "f_run_ghz": 1e-9 / periods[min(SETTINGS)],
        "power_mw": power * 1e3,
        "source_density_ratio": overall,
        "source_density_ratio_low": low,
        "source_kurtosis": shape,
        "seeds": len(SETTINGS[min(SETTINGS)]),
        "cycles_per_seed": MEASURED_CYCLES,
        "c_fs": base["rate"] * 1e15,
        "c_error_fs": base["error"] * 1e15,
        "c_growth_fit_fs": base["fit"] * 1e15,
        "c_growth_fit_error_fs": base["fit_error"] * 1e15,
        "c_half_step_fs": half["rate"] * 1e15,
        "c_half_step_error_fs": half["error"] * 1e15,
        "c_half_step_change_sigma": (half["rate"] - base["rate"]) / math.hypot(half["error"], base["error"]),
        "drift_ppm": base["drift"] * 1e6,
        "check_dbc_1mhz": check_dbc,
        "check_dbc_1mhz_error": 10 / math.log(10) * base["error"] / base["rate"],
        "check_half_step_dbc_1mhz": noise_check.dbc(half["rate"], target),
        "bench_white_dbc_1mhz": bench_white_dbc,
        "bench_dbc_1mhz": bench_total_dbc,
        "check_minus_bench_db": check_dbc - bench_white_dbc,
        "check_jitter_4ns_ps": noise_check.accumulated(base["rate"]) * 1e12,
        "bench_jitter_4ns_ps": noise_check.accumulated(bench_rate) * 1e12,
        "jitter_ratio": math.sqrt(base["rate"] / bench_rate),
        "bench_isf_check_density_ratio": noise_check.replay_white(
            bench["sensitivity"], [fraction for fraction, _, _ in bias], densities) / bench["white"],
        "bench_dco_thermal_ps": bench["thermal"] * 1e12,
        "check_dco_thermal_ps": noise_check.loop_thermal(bench, base["rate"]) * 1e12,
        "fom_check_db": noise_check.fom(check_dbc, target, power),
        "fom_bench_db": noise_check.fom(bench_white_dbc, target, power),
        "fom_bench_total_db": noise_check.fom(bench_total_dbc, target, power),
        "fom_bound_db": noise_check.ring_bound(float(values["temp"])),
    }
    figures["fom_check_above_bound_db"] = figures["fom_check_db"] - figures["fom_bound_db"]
    figures["fom_bench_above_bound_db"] = figures["fom_bench_db"] - figures["fom_bound_db"]

    print("# cpu_s by part: " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in account.cpu.items()))
    figures.update(devices=account.devices, sim_ns=account.simulated * 1e9, cpu_s=sum(account.cpu.values()))
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, dco.DcoError, isf.IsfError, device_noise.NoiseError, noise_check.CheckError,
            picks.PickError, WaveformError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
