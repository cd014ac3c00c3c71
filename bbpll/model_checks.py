# ------------------------------------------------------------------------------
# bbpll/model_checks.py    acquisition bandwidth and monitor calibration runs
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import dco, model, model_deck, monitor_model, spice, transfer, vcd
from .model_fits import table_preset

MODULUS    = 26
REF_PERIOD = model.REF_PERIOD
HOLD_ACQ   = 1 << 4              # CTRL
TRIM_CMD   = 1 << 3              # CTRL
STATE_ACQ  = 6                   # sequencer state of the acquisition gear

# bandwidth run, in reference cycles
# The six tones run together, each at 2 ps. The gear's own limit cycle (about
# 17 ps rms) sets the detector's gain, and the tones add 3.5 ps rms, which
# moves the rms error by 2%. One tone after another in windows of 300 cycles
# gave -3 dB points spread from 16 to 27 MHz over seeds in the sampled-loop
# model, and the tones together in one window of 1600 cycles 14 to 19 MHz.
TONES_HZ   = (3.125e6, 10e6, 15.625e6, 19.6875e6, 24.6875e6, 39.0625e6)
WINDOW     = 1600                # whole periods of every tone, no tone on a product of two others
LEAD       = 100                 # acquisition start to the tones
SETTLE     = 100                 # tones on before the window
SEED       = 2

# The DCO model lands a time point just past each output crossing, so timing
# does not depend on the step as long as that holds, and the bandwidth run
# checks its feedback periods for step jitter.
STEPS_PER_CYCLE = 20     # bandwidth within 0.27 MHz of 50 steps at every corner (15 moved ff_cold by 0.84 MHz)
STEP_JITTER     = 0.1e-12

# Ring oscillator phase-noise bound, L(df) >= 7.33 kT/P (f0/df)^2 (A. A. Abidi,
# "Phase Noise and Jitter in CMOS Ring Oscillators"), about -165 dBc/Hz in a
# 1 mW figure of merit at 300 K.
RING_BOUND = 7.33
BOLTZMANN  = 1.380649e-23

# calibration runs, in reference cycles
MON_CYCLE  = model.START_CYCLE + 8
TRIM_CYCLE = MON_CYCLE + 1
GOOD_RUN   = 360                 # trim search of up to 18 conversions and 4 calibrations
BAD_RUN    = 160                 # searches that end early, and a margin to show the loop holds
SAMPLES    = 0                   # MON_CTRL.samples: 2^(2 x 0 + 2) = 4 calibrations
PHASE_PS   = 30.0                # peak phase error a loop that keeps its phase stays within

MONITOR_NODES = model_deck.MONITOR_OUT + model_deck.MONITOR_IN
TRIM_A = [f"mon_trim_a{k}_d" for k in range(5, -1, -1)]
TRIM_B = [f"mon_trim_b{k}_d" for k in range(5, -1, -1)]
CODE   = [f"mon_code{k}_d" for k in range(6, -1, -1)]


class CheckError(RuntimeError):
    pass


# ==============================================================================
# Device noise on the reference
# ==============================================================================

def ring_jitter(power, temp_c, period=REF_PERIOD):
    """Accumulated jitter (s rms) over one period of a ring at the phase-noise bound.

    White frequency noise of L(df) = c f0^2 / df^2 accumulates sqrt(c T), and
    the bound gives c = RING_BOUND kT / P whatever the frequency.
    """
    if not (math.isfinite(power) and power > 0):
        raise CheckError(f"ring power must be positive, got {power}")
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise CheckError(f"temperature {temp_c} C is not physical")
    return math.sqrt(RING_BOUND * BOLTZMANN * (temp_c + 273.15) * period / power)


def ring_power(corner, band, fine, folder):
    """Supply power of the transistor DCO at the given codes (one point run)."""
    target = MODULUS / REF_PERIOD
    result = dco.point(corner, band, fine, Path(folder), guess=target)
    if not result["power"] > 0:
        raise CheckError(f"DCO point drew {result['power']} W")
    return result


# ==============================================================================
# Acquisition bandwidth
# ==============================================================================

def preset_codes(fits):
    """Band and fine code of the fit at N = 26, else the table's nearest."""
    if "codes" in fits and MODULUS in fits["codes"]:
        return tuple(fits["codes"][MODULUS][:2])
    return fits.get("preset") or table_preset(fits["dco"], MODULUS / REF_PERIOD)


def acquisition_writes(band, fine):
    """DIVN, PRESET without the tracking bit, and CTRL.start with the gear held."""
    return model.preset_writes(MODULUS, band, fine, "acquire", ctrl=0x1 | HOLD_ACQ)


def held_in_acquisition(record, tones):
    """Cycles from the start of the tones to the end of their window outside the held acquisition gear."""
    state = np.asarray(record["seq_state"])
    first, stop = min(tone.start for tone in tones), max(tone.stop for tone in tones)
    if stop > state.size:
        raise CheckError("the record ends before the tones' window")
    return int(np.count_nonzero(state[first:stop] != STATE_ACQ))


def step_jitter(record, table, first=0, modulus=MODULUS):
    """rms of the feedback period less N / f(code) over cycles from first whose codes held still.

    A noiseless DCO holding its code must give exactly N DCO periods a cycle,
    so what is left is timing error that the time step adds.
    """
    record = {key: np.asarray(record[key])[first:] for key in ("fine", "track", "band", "error", "ref_edges")}
    fine, track, band = record["fine"], record["track"], record["band"]
    error = np.asarray(record["error"], dtype=float)
    edges = np.asarray(record["ref_edges"], dtype=float)
    word = 4 * fine.astype(int) + track.astype(int)
    steady = (word[1:-1] == word[:-2]) & (word[2:] == word[1:-1]) & (band[1:-1] == band[:-2])
    steady &= np.isfinite(error[1:-1]) & np.isfinite(error[2:])
    index = np.nonzero(steady)[0] + 1
    if index.size < 16:
        raise CheckError(f"only {index.size} cycles with a steady code to judge the time step")
    feedback = edges + error
    period = feedback[index + 1] - feedback[index]
    expected = modulus / model.table_frequency(table, band[index], fine[index], track[index])
    return float(np.sqrt(np.mean((period - expected) ** 2)))


def bandwidth(corner, fits, folder, tones=TONES_HZ, window=WINDOW, lead=LEAD, settle=SETTLE, walk_rms=None,
              seed=SEED, max_step=None, minutes=20):
    """-3 dB point of the acquisition gear's jitter transfer in the loop model.

    The loop starts from PRESET at the N = 26 code in the acquisition gear,
    held there by CTRL.hold_acq. After lead cycles the reference carries a
    2 ps sine at each tone, and throughout a seeded walk of walk_rms a cycle
    that stands for the DCO's own jitter (by default the jitter of a ring at
    the phase-noise bound at the DCO's measured power). Returns the figure and
    its parts; raises CheckError when it cannot be had.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fits = model.at_modulus(fits, MODULUS)
    band, fine = preset_codes(fits)
    cpu = 0.0
    power = None
    if walk_rms is None:
        point = ring_power(corner, band, fine, folder / "ring_power")
        power, cpu = point["power"], point["cpu_s"]
        walk_rms = ring_jitter(power, float(corner["temp"]))

    max_step = max_step or model.max_step_for(MODULUS, STEPS_PER_CYCLE)
    plan = transfer.plan(tones, model.START_CYCLE + lead, settle, window, REF_PERIOD)
    cycles = plan[0].stop + 2
    shift = transfer.modulation(plan, cycles)
    reference = transfer.reference_edges(cycles, model.REF_FIRST, shift, walk_rms, seed)
    timing = model.start_timing(corner, fits, MODULUS, reference["edges"], band, fine, 0.0)
    run = model.simulate(corner, fits, folder, "bandwidth", MODULUS, reference["edges"],
                         acquisition_writes(band, fine), start=timing, max_step=max_step, minutes=minutes)
    record = model.cycles(run)

    # gear, cycle slips and time step
    count = record["error"].size
    if count < plan[0].stop:
        raise CheckError(f"the run gave {count} cycles, the tones need {plan[0].stop}")
    outside = held_in_acquisition(record, plan)
    if outside:
        raise CheckError(f"{outside} cycles of the tones ran outside the held acquisition gear")
    error = record["error"][plan[0].window]
    slip = 0.5 * REF_PERIOD / MODULUS
    if not np.all(np.isfinite(error)) or np.max(np.abs(error)) > slip:
        raise CheckError(f"the phase error left half a DCO period ({slip * 1e12:.0f} ps) during the tones")

    jitter = step_jitter(record, fits["dco"], plan[0].start)
    if jitter > STEP_JITTER:
        raise CheckError(f"the time step adds {jitter * 1e12:.3f} ps rms to the feedback edges")

    deviation = (reference["edges"] - reference["grid"])[:count]
    output = transfer.output_phase(record["error"], deviation)
    results = transfer.transfer(plan, deviation, output, REF_PERIOD)
    frequencies = [item["frequency"] for item in results]
    gains = [item["gain_db"] for item in results]
    figure = transfer.bandwidth(frequencies, gains)
    return dict(bandwidth_hz=figure, tones=results, frequencies=frequencies, gain_db=gains,
                walk_rms=walk_rms, ring_power=power, preset=(band, fine), seed=seed,
                error_rms=float(np.std(error)), error_peak=float(np.max(np.abs(error))),
                step_jitter=jitter, max_step=run["max_step"], record=record, plan=plan,
                cpu_s=cpu + run["cpu_s"], sim_ns=run["sim_ns"], cycles=count,
                devices=transistors(run["deck"]))


def transistors(deck):
    """Transistors in a model deck; the OSDI DCO's N line is not one."""
    return spice.device_count(Path(deck).read_text()) - 1


# ==============================================================================
# Monitor calibration
# ==============================================================================

def monitor_hook(params, folder, name, edges):
    """monitor argument of the loop model: the behavioural monitor on its digital nodes.

    The reference comes from a d_source of the exact edge times, and div from
    the divider's event delayed by half the dac edge, which is where the
    feedback crosses vdd/2 at the detector.
    """
    events = Path(folder) / f"{name}_monitor_ref.txt"
    rows = ["0.000000000e+00 0s"]
    following = np.append(edges[1:], edges[-1] + REF_PERIOD)
    for rise, after in zip(edges, following):
        rows += [f"{rise:.12e} 1s", f"{0.5 * (rise + after):.12e} 0s"]
    events.write_text("\n".join(rows) + "\n")
    pins = " ".join(["monitor_ref_d", "monitor_div_d"] + model_deck.MONITOR_OUT + model_deck.MONITOR_IN)
    instance = f"""amonitor_ref [monitor_ref_d] monitor_ref
.model monitor_ref d_source(input_file="{events.name}")
amonitor_div div_d monitor_div_d monitor_div
.model monitor_div d_buffer(rise_delay={model.EDGE / 2:.4e} fall_delay={model.EDGE / 2:.4e} input_load=0)
xmonitor {pins} monitor_model_core
+ {monitor_model.instance_parameters(params)}"""
    return dict(include=monitor_model.ROOT / "model/monitor.sp", instance=instance)


def calibration_writes(band, fine, trim_a=monitor_model.TRIM_A_USE, trim_b=monitor_model.TRIM_B_USE,
                       samples=SAMPLES):
    """Start in the tracking gear from PRESET, set MON_CTRL, then the trim search."""
    mon_ctrl = ((samples & 0x3) << 2) | ((trim_a & 0x3F) << 4) | ((trim_b & 0x3F) << 10)
    return model.preset_writes(MODULUS, band, fine, "track") + [
        (MON_CYCLE, model.ADDRESS["MON_CTRL"], mon_ctrl), (TRIM_CYCLE, model.ADDRESS["CTRL"], TRIM_CMD)]


def conversions(signals):
    """Each finished conversion: done time, code, mon_cal and trims at that time."""
    for name in MONITOR_NODES:
        if name not in signals:
            raise CheckError(f"monitor node {name} missing from the run")
    finished = signals["mon_done_d"].edges("rise")
    arms = signals["mon_arm_d"].edges("rise")
    result = []
    for done in finished:
        armed = arms[arms < done]
        if armed.size == 0:
            raise CheckError(f"done rose at {done * 1e9:.2f} ns before any arm")
        read = done + 10e-12
        result.append(dict(time=float(done), armed=float(armed[-1]),
                           code=int(vcd.bus(signals, CODE, [read])[0]),
                           cal=int(signals["mon_cal_d"].at([read])[0]),
                           trim_a=int(vcd.bus(signals, TRIM_A, [read])[0]),
                           trim_b=int(vcd.bus(signals, TRIM_B, [read])[0])))
    return result


def calibration_offset(converted, samples=SAMPLES):
    """Mean code of the last 2^(2 samples + 2) calibration conversions, as the logic keeps it."""
    count = 2 ** (2 * samples + 2)
    trims = (converted[-1]["trim_a"], converted[-1]["trim_b"]) if converted else None
    tail = [item for item in converted if item["cal"] == 1 and (item["trim_a"], item["trim_b"]) == trims]
    if len(tail) < count:
        raise CheckError(f"{len(tail)} calibration conversions at the final trims, {count} needed")
    codes = [item["code"] for item in tail[-count:]]
    return float(np.mean(codes)), codes


def loop_held(record, first, bound_ps=PHASE_PS):
    """Lock flag, loss of lock and phase error from cycle first to the end."""
    lock = np.asarray(record["lock"])[first:]
    lost = np.asarray(record["loss_of_lock"])[first:]
    error = np.asarray(record["error"], dtype=float)[first:]
    if lock.size < 8 or lock.size != error.size or lost.size != error.size:
        raise CheckError("too few cycles, or records of unequal length, to judge the loop")
    peak = float(np.max(np.abs(error))) if np.all(np.isfinite(error)) else math.inf
    held = bool(np.all(lock == 1) and np.all(lost == 0) and peak <= bound_ps * 1e-12)
    return dict(held=held, peak_ps=peak * 1e12, lock_low=int(np.count_nonzero(lock != 1)),
                loss_of_lock=int(np.count_nonzero(lost != 0)))


def calibration_run(corner, fits, folder, name, params, cycles, band, fine, max_step=None, minutes=20):
    """One model run: tracking start from PRESET, then the logic's trim search and calibration."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    edges = model.reference_edges(cycles + model.START_CYCLE)
    timing = model.start_timing(corner, fits, MODULUS, edges, band, fine, 0.0)
    max_step = max_step or model.max_step_for(MODULUS, STEPS_PER_CYCLE)
    run = model.simulate(corner, fits, folder, name, MODULUS, edges, calibration_writes(band, fine),
                         start=timing, monitor=monitor_hook(params, folder, name, edges), max_step=max_step,
                         minutes=minutes, extra_recorded=MONITOR_NODES)
    record = model.cycles(run)
    converted = conversions(run["signals"])
    fail = np.asarray(record["cal_fail"])
    first_fail = np.nonzero(fail[TRIM_CYCLE:] == 1)[0]
    return dict(record=record, conversions=converted, cal_fail=int(fail[-1]),
                cal_fail_rose=int(first_fail.size > 0),
                fail_cycle=int(first_fail[0] + TRIM_CYCLE) if first_fail.size else None,
                loop=loop_held(record, model.START_CYCLE + 1),
                trim_a=int(vcd.bus(run["signals"], TRIM_A, [run["tstop"]])[0]),
                trim_b=int(vcd.bus(run["signals"], TRIM_B, [run["tstop"]])[0]),
                cpu_s=run["cpu_s"], sim_ns=run["sim_ns"], devices=transistors(run["deck"]))


def mismatched(params):
    """Ring A faster than ring B by 5 ps at every trim, a mismatch the trims cannot cover."""
    return monitor_model.ring_a_fast(params, 5e-12)


def wrapping(params):
    """Ring A faster by 1 ps: conversions end on the half-period wrap inside the code window."""
    return monitor_model.ring_a_fast(params, 1e-12)


FAULTS = dict(bad=mismatched, wrap=wrapping, short=monitor_model.offset_short)


def calibration(corner, fits, folder, monitor=None, faults=("bad",), good_cycles=GOOD_RUN, bad_cycles=BAD_RUN,
                max_step=None, minutes=20):
    """The logic's trim search and offset calibration on the loop model.

    good uses the monitor fitted on transistors at the corner (monitor, or a
    fit made here). Each name in faults runs a copy that cannot be
    calibrated (FAULTS). Every run starts from PRESET in lock in the
    tracking gear.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if monitor is None:
        monitor = monitor_model.fit(corner, folder / "monitor_fit")
    params = monitor["params"]
    fits = model.at_modulus(fits, MODULUS)
    band, fine = preset_codes(fits)

    good = calibration_run(corner, fits, folder, "calibration_good", params, good_cycles, band, fine,
                           max_step, minutes)
    offset, codes = calibration_offset(good["conversions"])
    period_a, period_b = monitor_model.periods(params, good["trim_a"], good["trim_b"])
    expected = monitor_model.laps(params, params["offset_cal"], good["trim_a"], good["trim_b"])
    good.update(offset_code=offset, offset_codes=codes, lsb=period_a - period_b, expected_code=expected)

    runs = dict(good=good)
    for name in faults:
        if name not in FAULTS:
            raise CheckError(f"no monitor fault {name}; known: {sorted(FAULTS)}")
        runs[name] = calibration_run(corner, fits, folder, f"calibration_{name}", FAULTS[name](params), bad_cycles,
                                     band, fine, max_step, minutes)
    names = ["good"] + list(faults)
    runs.update(monitor=monitor, cpu_s=monitor["cpu_s"] + sum(runs[name]["cpu_s"] for name in names),
                sim_ns=monitor["sim_ns"] + sum(runs[name]["sim_ns"] for name in names))
    return runs


# ==============================================================================
# Figures for the model bench
# ==============================================================================

FAILURES = (CheckError, transfer.TransferError, monitor_model.MonitorFitError, model.ModelError,
            spice.SimulationError, ValueError)


def bandwidth_figures(result):
    figures = dict(acq_bandwidth_mhz=result["bandwidth_hz"] / 1e6, acq_jitter_ps=result["walk_rms"] * 1e12,
                   acq_step_jitter_fs=result["step_jitter"] * 1e15, acq_error_rms_ps=result["error_rms"] * 1e12,
                   acq_cpu_s=result["cpu_s"], acq_sim_ns=result["sim_ns"])
    if result["ring_power"] is not None:
        figures["acq_ring_power_mw"] = result["ring_power"] * 1e3
    comments = [f"# acquisition bandwidth: preset {result['preset']}, seed {result['seed']}, "
                f"{result['cycles']} cycles, max step {result['max_step'] * 1e12:.2f} ps, DCO jitter "
                f"{result['walk_rms'] * 1e12:.3f} ps a cycle"]
    comments += [f"# tone {item['frequency'] / 1e6:7.3f} MHz  {item['gain_db']:7.2f} dB  {item['phase_deg']:7.1f} deg"
                 for item in result["tones"]]
    return figures, comments


def calibration_figures(result):
    good = result["good"]
    figures = dict(cal_good_fail=good["cal_fail_rose"], cal_good_offset=good["offset_code"],
                   cal_good_offset_ps=good["offset_code"] * good["lsb"] * 1e12,
                   cal_good_expected_code=good["expected_code"] if good["expected_code"] is not None else -1,
                   cal_good_lsb_ps=good["lsb"] * 1e12, cal_good_trim_a=good["trim_a"],
                   cal_good_trim_b=good["trim_b"], cal_good_lock_held=int(good["loop"]["held"]),
                   cal_good_peak_ps=good["loop"]["peak_ps"])
    for name in [key for key in result if key in FAULTS]:
        case = result[name]
        figures.update({f"cal_{name}_fail": case["cal_fail_rose"], f"cal_{name}_lock_held": int(case["loop"]["held"]),
                        f"cal_{name}_peak_ps": case["loop"]["peak_ps"]})
    figures.update(cal_cpu_s=result["cpu_s"], cal_sim_ns=result["sim_ns"], monitor_fit_cpu_s=result["monitor"]["cpu_s"],
                   monitor_fit_devices=result["monitor"]["devices"])
    params = result["monitor"]["params"]
    comments = ["# monitor fit: " + ", ".join(f"{name} {params[name] * 1e12:.3f} ps"
                                             for name in monitor_model.PARAMETERS)]
    comments += [f"# good run conversion at {item['time'] * 1e9:8.2f} ns: code {item['code']:3d}, "
                 f"cal {item['cal']}, trims {item['trim_a']}/{item['trim_b']}" for item in good["conversions"]]
    return figures, comments


def run(corner, fits, folder, log=None):
    """Both checks at one corner, as figures for the model bench.

    Comment lines go to log when it is given. A check that cannot give its
    figures is logged and counted in checks_failed, and its figures are left
    out, so the bench must exit non-zero when checks_failed is not zero.
    """
    folder = Path(folder)
    figures, failed = {}, 0
    for name, check, convert in (("acquisition bandwidth", bandwidth, bandwidth_figures),
                                 ("monitor calibration", calibration, calibration_figures)):
        try:
            values, comments = convert(check(corner, fits, folder / name.split()[-1]))
        except FAILURES as error:
            failed += 1
            values, comments = {}, [f"# {name} failed: {type(error).__name__}: {error}"]
        figures.update(values)
        for line in comments:
            if log is not None:
                log(line)
    figures["checks_failed"] = failed
    return figures
