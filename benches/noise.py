#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/noise.py    integrated jitter estimate at 6.5 GHz
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import process_time

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import dco, device_noise, isf, model, noise, picks, spice  # noqa: E402
from bbpll.model_fits import TRACK_WEIGHT  # noqa: E402
from bbpll.waveform import WaveformError, crossings  # noqa: E402

TARGET_HZ  = 6.5e9
MODULUS    = 26
# Eight kicks a ring node gave the DCO's thermal jitter within 1% of twelve
# at ff_cold (0.954 against 0.963 ps) for half the impulse-sensitivity CPU.
PHASES     = 8           # kicks on each ring node
SIDE_CODES = 4           # fine codes swept on each side of the lock code
TRACK_CODES = list(range(4, 13))   # tracking codes swept at the lock code, where the limit cycle runs

# Limit-cycle runs of the loop model, in reference cycles after the start.
# The limit cycle changes by a factor of two with where 6.5 GHz falls between
# two tracking codes, and that point moves with temperature and supply, so the
# worst of FRACTIONS is taken. Sixty cycles after the settling ones gave the
# same worst limit cycle as ninety at ff_cold (1.763 ps rms).
LIMIT_CYCLES  = 100
SETTLE_CYCLES = 40

# The model DCO lands a time point just after each crossing, so 10 steps a
# DCO cycle gave the same limit cycle as 50 within 0.001 ps at ss_hot.
LIMIT_STEPS = 10
FRACTIONS     = [k / 8 for k in range(8)]

# Independent runs share a few cores, one ngspice thread each, so that the
# bench's wall time stays short when signoff reruns it under a fault.
WORKERS = 4

NOMINAL_DIVIDER_DELAY = 40e-12
NOMINAL_RESOLVE       = 60e-12

# Supply noise cases
SUPPLY_RMS   = 1e-3      # white, F_LOW to F_HIGH
TONE_PEAK    = 1e-3
TONE_HZ      = 50e6
JITTER_LIMIT = 5e-12     # the jitter row


class Account:
    """CPU and simulated time of every run of the bench."""

    def __init__(self):
        self.cpu = {}
        self.simulated = 0.0
        self.devices = 0
        self.lock = threading.Lock()

    def add(self, part, cpu, simulated=0.0, devices=0):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + cpu
            self.simulated += simulated
            self.devices = max(self.devices, devices)


def run(text, folder, name, account, part, output, tstop=None):
    picks.check_passives(text)
    (Path(folder) / output).unlink(missing_ok=True)
    result = spice.run(text, folder, name, tstop=tstop, minutes=10)
    account.add(part, result["cpu_s"], tstop or 0.0, spice.device_count(device_noise.circuit(text)))
    return result


# ==============================================================================
# Lock code and fine steps
# ==============================================================================

def find_code(values, folder, netlist, account):
    """Band whose mid code lies nearest 6.5 GHz, and the fine code there."""
    measured = {}

    def at(band, fine):
        if (band, fine) not in measured:
            point = dco.point(values, band, fine, folder, guess=TARGET_HZ, netlist=netlist, early=True)
            account.add("code search", point["cpu_s"], point["sim_s"],
                        spice.device_count(Path(point["deck"]).read_text()))
            measured[(band, fine)] = point["frequency"]
        return measured[(band, fine)]

    low, high = 0, dco.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, 128) < TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(math.log(at(b, 128) / TARGET_HZ)))

    # first guess from a nominal LSB of 0.07%, then one secant step
    guess = int(np.clip(round(128 + math.log(TARGET_HZ / at(band, 128)) / math.log(1.0007)), 0, 255))
    if guess != 128:
        slope = (at(band, guess) - at(band, 128)) / (guess - 128)
        if slope > 0:
            guess = int(np.clip(round(guess + (TARGET_HZ - at(band, guess)) / slope), 0, 255))
    return band, guess, len(measured)


def fine_sweep(values, band, centre, folder, netlist, account):
    """Frequencies of the codes around the lock code, in one transient."""
    for _ in range(2):
        low = int(np.clip(centre - SIDE_CODES, 0, 255 - 2 * SIDE_CODES))
        codes = list(range(low, low + 2 * SIDE_CODES + 1))
        text, stop = isf.steps_deck(values, band, codes, 1 / TARGET_HZ, netlist)
        run(text, folder, "steps", account, "fine steps", "steps.txt", tstop=stop)
        table = isf.read_table(Path(folder) / "steps.txt", 2)
        frequencies = isf.segment_frequencies(table[:, 0], table[:, 1], float(values["vdd"]) / 2,
                                              len(codes), 1 / TARGET_HZ)
        lock = codes[int(np.argmin(np.abs(np.log(frequencies / TARGET_HZ))))]
        inside = frequencies[0] <= TARGET_HZ <= frequencies[-1]
        if inside or lock in (0, 255) or abs(lock - centre) < 2:
            return codes, frequencies, lock
        centre = lock
    raise isf.IsfError(f"6.5 GHz not inside the fine codes {codes[0]} to {codes[-1]} of band {band}")


def track_sweep(values, band, fine, folder, netlist, account):
    """Frequencies of the tracking codes at the lock code, in one transient."""
    text, stop = isf.steps_deck(values, band, TRACK_CODES, 1 / TARGET_HZ, netlist, data="track_steps.txt", fine=fine)
    run(text, folder, "track_steps", account, "tracking steps", "track_steps.txt", tstop=stop)
    table = isf.read_table(Path(folder) / "track_steps.txt", 2)
    return isf.segment_frequencies(table[:, 0], table[:, 1], float(values["vdd"]) / 2, len(TRACK_CODES),
                                   1 / TARGET_HZ)


def supply_gain(values, band, fine, folder, netlist, account):
    """K_v (Hz/V) at the lock code, vdda moved either way of nominal."""
    rails = dco.supplies(values)
    frequencies = []
    for rail in rails:
        point = dco.point(values, band, fine, folder, guess=TARGET_HZ, netlist=netlist, supply=rail, early=True)
        account.add("supply pushing", point["cpu_s"], point["sim_s"])
        frequencies.append(point["frequency"])
    return dco.supply_gain(*frequencies, *rails)


# ==============================================================================
# DCO phase noise
# ==============================================================================

def impulse_sensitivity(values, band, fine, period, folder, netlist, account):
    """ISF of each ring node and the node waveforms of the reference run."""
    kicks = isf.plan(period, PHASES)

    def one(kicked, name):
        text, stop = isf.deck(values, band, fine, kicks, period, netlist, kicked=kicked, data=f"{name}.txt")
        run(text, folder, name, account, "impulse sensitivity", f"{name}.txt", tstop=stop)
        return name, isf.read_table(Path(folder) / f"{name}.txt", 5)

    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = dict(pool.map(one, (False, True), ("isf_reference", "isf_kicked")))
    reference, kicked = waves["isf_reference"], waves["isf_kicked"]
    level = float(values["vdd"]) / 2
    phases, deltas = isf.shifts((reference[:, 0], reference[:, 1]), (kicked[:, 0], kicked[:, 1]), kicks, level,
                                period)
    return kicks, phases, isf.sensitivity(kicks, phases, deltas), reference


def bias_sources(values, band, fine, kicks, phases, reference, period, folder, netlist, account):
    """Device noise at each kick's phase, on the reference run's waveforms."""
    time = reference[:, 0]
    rises = crossings(time, reference[:, 1], float(values["vdd"]) / 2, "rise")
    origin = rises[rises < kicks[0].time - period][-1]
    nodes = {node: reference[:, 2 + k] for k, node in enumerate(isf.NODES)}
    levels = isf.bias_points(time, nodes, origin, period, phases)
    points = [(kick.node, level) for kick, level in zip(kicks, levels)]
    sources, cpu, devices = device_noise.dco_sources(values, band, fine, points, netlist, folder)
    account.add("device noise", cpu, 0.0, devices)
    return sources


def dco_rates(kicks, phases, sensitivity, sources, polarity):
    """White (1/Hz) and flicker coefficients of the excess-time rate, summed over devices."""
    white = flicker = 0.0
    for node in isf.NODES:
        picked = sorted((phase, index) for index, (kick, phase) in enumerate(zip(kicks, phases)) if kick.node == node)
        node_phases, h = sensitivity[node]
        indices = [index for _, index in picked]
        names = sorted(set().union(*(sources[index].keys() for index in indices)))
        for name in names:
            flick = np.array([sources[index].get(name, (0.0, 0.0))[0] for index in indices])
            therm = np.array([sources[index].get(name, (0.0, 0.0))[1] for index in indices])
            white += isf.thermal_rate(node_phases, h, therm)
            flicker += isf.flicker_rate(node_phases, h, flick, polarity[name])
    return white, flicker


# ==============================================================================
# Detector
# ==============================================================================

def detector(values, folder, netlist, account):
    text, names = device_noise.detector_deck(values, netlist)
    run(text, folder, "detector", account, "detector", "detector.raw")
    input_flicker, input_white = device_noise.detector_input(
        device_noise.read_raw_ascii(Path(folder) / "detector.raw"), names)
    text = device_noise.edge_deck(values, netlist)
    run(text, folder, "detector_edge", account, "detector", "detector_edge.txt", tstop=200e-12)
    slope, window = device_noise.edge_figures(isf.read_table(Path(folder) / "detector_edge.txt", 6),
                                              float(values["vdd"]))
    sigma, flicker = device_noise.detector_timing(input_flicker, input_white, slope, window)
    return dict(sigma=sigma, flicker=flicker, slope=slope, window=window, input_white=input_white)


# ==============================================================================
# Limit cycle
# ==============================================================================

def limit_fits(band, fine, frequency, step):
    """Loop model fits for the limit cycle.

    Only the DCO is measured here. Its table steps uniformly by `step` at
    every tracking code, four to a fine code, and holds `frequency` at the
    lock code with the tracking code in its middle. The divider delay and the
    detector's balance point move the mean phase error and not the limit
    cycle, so nominal values stand in for them.
    """
    divider = {modulus: dict(delay=NOMINAL_DIVIDER_DELAY, duty=0.5, modulus=modulus) for modulus in (13, 26)}
    fine_step = (1 + step) ** round(1 / TRACK_WEIGHT) - 1
    table = dict(noise.uniform_table(band, fine, frequency, fine_step), track_weight=TRACK_WEIGHT)
    return dict(dco=table, divider=divider, detector=dict(balance=0.0, resolve=NOMINAL_RESOLVE))


def limit_cycle(values, band, fine, step, fraction, folder, account, name="limit_cycle"):
    """Phase error per reference cycle of the noiseless loop model in the
    fine tracking gear, started in lock at N = 26 with the largest tracking
    step.

    fraction places 6.5 GHz between two tracking codes (0 on the middle code,
    0.5 midway to the code below it).
    """
    fits = limit_fits(band, fine, TARGET_HZ * (1 + step) ** fraction, step)
    result = model.preset_start(values, fits, folder, name, MODULUS, "track", 0.0,
                                cycles=LIMIT_CYCLES, band=band, fine=fine, settled=True,
                                max_step=model.max_step_for(MODULUS, LIMIT_STEPS))
    account.add("limit cycle", result["cpu_s"], result["sim_ns"] * 1e-9)
    record = result["cycles"]
    first = model.START_CYCLE + SETTLE_CYCLES
    error = np.asarray(record["error"][first:], dtype=float)
    codes = np.asarray(record["track"][first:])
    if error.size < LIMIT_CYCLES - SETTLE_CYCLES or not np.all(np.isfinite(error)):
        raise isf.IsfError("the limit-cycle run lost its feedback edges")
    if not (np.all(record["lock"][first:] == 1) and np.all(record["band"][first:] == band)
            and np.all(record["fine"][first:] == fine)):
        raise isf.IsfError("the limit-cycle run left lock, its band or its fine code")
    return error, codes


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    values = spice.corner(arguments.corner)
    folder = spice.run_folder("noise")
    netlist = spice.netlist()
    account = Account()

    print("# estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis")
    print("# device noise from BSIM-CMG default parameters, because the ASAP7 model cards hold none")

    band, guess, points = find_code(values, folder, netlist, account)
    codes, frequencies, fine = fine_sweep(values, band, guess, folder, netlist, account)
    relative = isf.steps(frequencies)
    period = 1 / frequencies[codes.index(fine)]
    print(f"# lock code: band {band}, fine {fine} after {points} point runs")
    print("# fine steps (%): " + ", ".join(f"{a}-{b} {s * 100:.4f}" for a, b, s in zip(codes, codes[1:], relative)))

    with ThreadPoolExecutor(max_workers=1) as pool:
        sweeping = pool.submit(track_sweep, values, band, fine, folder, netlist, account)
        pushing = pool.submit(supply_gain, values, band, fine, folder, netlist, account)
        kicks, phases, sensitivity, reference = impulse_sensitivity(values, band, fine, period, folder, netlist,
                                                                     account)
        tracking = sweeping.result()
        kv = pushing.result()
    track_relative = isf.steps(tracking)
    print("# tracking steps (%): " + ", ".join(f"{a}-{b} {s * 100:.4f}" for a, b, s in
                                               zip(TRACK_CODES, TRACK_CODES[1:], track_relative)))

    sources = bias_sources(values, band, fine, kicks, phases, reference, period, folder, netlist, account)
    polarity = device_noise.devices(Path(netlist).read_text(), "dco")
    white, flicker = dco_rates(kicks, phases, sensitivity, sources, polarity)
    pd = detector(values, folder, netlist, account)

    figures = {
        "band": band,
        "fine": fine,
        "f_lock_ghz": frequencies[codes.index(fine)] / 1e9,
        "fine_step_pct_max": 100 * isf.largest_step(frequencies),
        "fine_step_pct_min": 100 * float(np.min(relative)),
        "fine_step_pct_mean": 100 * ((frequencies[-1] / frequencies[0]) ** (1 / (len(codes) - 1)) - 1),
        "track_step_pct_max": 100 * isf.largest_step(tracking),
        "track_step_pct_min": 100 * float(np.min(track_relative)),
        "track_step_pct_mean": 100 * ((tracking[-1] / tracking[0]) ** (1 / (len(TRACK_CODES) - 1)) - 1),
    }
    for node in isf.NODES:
        figures[f"isf_rms_{node}_ps_per_fc"] = isf.rms_sensitivity(*sensitivity[node]) * 1e-3
    free = noise.dco_density(np.array([1e6]), white, flicker)[0]
    figures["dco_free_dbc_1mhz"] = float(noise.to_dbc(free))
    figures["dco_flicker_corner_mhz"] = flicker / white / 1e6 if white > 0 else 0.0
    figures["detector_sigma_ps"] = pd["sigma"] * 1e12
    figures["detector_window_ps"] = pd["window"] * 1e12

    summary = dict(corner=values["name"], band=band, fine=fine, codes=codes, frequencies=list(frequencies),
                   track_codes=TRACK_CODES, track_frequencies=list(tracking),
                   dco_white=white, dco_flicker=flicker, detector=pd,
                   sensitivity={node: [list(p), list(h)] for node, (p, h) in sensitivity.items()})
    step = isf.largest_step(tracking)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda item: limit_cycle(values, band, fine, step, item[1], folder, account,
                                                      f"limit_cycle_{item[0]}"), enumerate(FRACTIONS)))
    worst, quantisation, spread = noise.worst_rms([error for error, _ in runs])
    error, visited = runs[worst]
    crossed = np.concatenate([run_codes for _, run_codes in runs])
    if crossed.min() < TRACK_CODES[0] or crossed.max() > TRACK_CODES[-1]:
        raise isf.IsfError(f"the limit cycle crossed tracking codes {crossed.min()} to {crossed.max()}, "
                           f"outside the measured steps")
    budget = noise.solve(white, flicker, pd["sigma"], pd["flicker"], quantisation, step)
    print("# limit cycle at the largest tracking step, ps rms by lock point: "
          + ", ".join(f"{fraction:.3f} {value * 1e12:.2f}" for fraction, value in zip(FRACTIONS, spread)))
    print(f"# worst limit cycle: tracking codes {int(visited.min())} to {int(visited.max())}, {error.size} cycles, "
          f"{np.ptp(error) * 1e12:.2f} ps peak to peak")
    figures["quantisation_best_ps"] = min(spread) * 1e12
    for part, value in budget["parts"].items():
        figures[f"{part}_ps"] = value * 1e12
    figures["jitter_ps"] = budget["total"] * 1e12
    figures["detector_gain_per_ps"] = budget["gain"] * 1e-12
    figures["sigma_ps"] = budget["sigma"] * 1e12
    figures["loop_bandwidth_mhz"] = budget["bandwidth"] / 1e6

    # Supply noise through the loop at the budget's gain
    started = process_time()
    error_transfer = noise.error_transfer(budget["gain"], step)
    figures["supply_kv_ghz_per_v"] = kv / 1e9
    figures["supply_jitter_ps_per_mv"] = noise.supply_jitter(kv, SUPPLY_RMS, error_transfer) * 1e12
    figures["supply_tone_ps"] = noise.supply_tone(kv, TONE_PEAK, TONE_HZ, error_transfer) * 1e12

    # The detector gain falls as supply noise adds to sigma, so the loop
    # opens and the jitter grows faster than the supply noise.
    others = (white, flicker, pd["sigma"], pd["flicker"], quantisation)
    loaded = noise.solve(*others, step, supply_white=noise.supply_rate(kv, SUPPLY_RMS))
    figures["jitter_1mv_supply_ps"] = loaded["total"] * 1e12
    figures["supply_limit_uv"] = noise.supply_tolerance(kv, JITTER_LIMIT, others, step) * 1e6
    rails = dco.supplies(values)
    print(f"# supply noise: K_v from vdda {rails[0]:.4g} and {rails[1]:.4g} V at the lock code, "
          f"loop bandwidth {loaded['bandwidth'] / 1e6:.3g} MHz with 1 mV rms, "
          f"budget {process_time() - started:.1f} s of python cpu")
    summary.update(supply_kv=kv, supply_rails=list(rails))

    summary.update(grid=list(budget["grid"]), free_running=list(budget["free_running"]),
                   densities={key: list(value) for key, value in budget["densities"].items()},
                   error=list(error), parts=budget["parts"], total=budget["total"])

    (Path(folder) / "noise_summary.json").write_text(json.dumps(summary, indent=1))
    print("# cpu_s by part: " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in account.cpu.items()))
    figures["devices"] = account.devices
    figures["sim_ns"] = account.simulated * 1e9
    figures["cpu_s"] = sum(account.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, dco.DcoError, isf.IsfError, device_noise.NoiseError, noise.BudgetError,
            picks.PickError, model.ModelError, WaveformError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
