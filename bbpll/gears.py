# ------------------------------------------------------------------------------
# bbpll/gears.py    sampled-loop model of the PI filter gears
# ------------------------------------------------------------------------------
import math

import numpy as np

REF_PERIOD_PS = 4000.0
FRACTION      = 256          # integrator steps per fine LSB
LSB_RANGE     = (0.00065, 0.00081)


class GearError(ValueError):
    pass


# ==============================================================================
# Gears as the logic computes them
# ==============================================================================

def gear(beta, alpha, update):
    """Gains of one gear in integrator steps (1/256 LSB) per decision.

    The acquisition gear (update = 4) adds the sum of four decisions times
    alpha to the integrator and the same sum times 64 beta as its proportional
    term. The tracking gear (update = 1) adds 4 alpha and 256 beta per decision.
    """
    if update == 4:
        return dict(proportional=64 * beta, integral=alpha, update=4)
    if update == 1:
        return dict(proportional=256 * beta, integral=4 * alpha, update=1)
    raise GearError(f"update every {update} cycles is not a gear of the logic")


def _check(settings, lsb, cycles):
    for key in ("proportional", "integral", "update"):
        if key not in settings:
            raise GearError(f"gear settings lack {key}")
        if not (isinstance(settings[key], (int, np.integer)) and settings[key] >= 0):
            raise GearError(f"{key} must be a whole number >= 0, got {settings[key]!r}")
    if settings["update"] < 1:
        raise GearError("update must be at least one cycle")
    if not (math.isfinite(lsb) and 0 < lsb < 0.01):
        raise GearError(f"fine LSB {lsb} is not a fraction of frequency between 0 and 1%")
    if int(cycles) != cycles or cycles < 8:
        raise GearError(f"need at least 8 whole cycles, got {cycles}")


# ==============================================================================
# Sampled loop
# ==============================================================================

def run(settings, lsb, start_phase_ps, start_error, cycles, reference_ps=None, jitter_ps=0.0, seed=1):
    """Phase error (ps, feedback late positive) and fine code, cycle by cycle.

    The detector decides at each reference edge and the logic reads that
    decision one edge later, so a decision moves the DCO from the edge after
    it. start_error is the DCO frequency error at the start code as a
    fraction (positive = fast). reference_ps, when given, is added to each
    reference edge time (phase modulation), and jitter_ps is the rms of a
    seeded Gaussian error added to the phase seen by the detector.
    """
    _check(settings, lsb, cycles)
    cycles = int(cycles)
    rng = np.random.default_rng(seed)
    proportional = settings["proportional"]
    integral = settings["integral"]
    update = settings["update"]
    modulation = np.zeros(cycles + 1) if reference_ps is None else np.asarray(reference_ps, dtype=float)
    if modulation.shape != (cycles + 1,):
        raise GearError(f"reference_ps needs {cycles + 1} values")

    ideal = -start_error / lsb          # fine code, relative to the start, of zero error
    integ = 0
    code = 0
    feedback = start_phase_ps           # feedback edge time against the unmodulated grid
    pending = 0                         # decision read at this edge
    accumulated = 0
    phase = np.empty(cycles)
    codes = np.empty(cycles)

    for n in range(cycles):
        # detector at edge n
        error = feedback - modulation[n]
        phase[n] = error
        seen = error + (jitter_ps * rng.standard_normal() if jitter_ps else 0.0)
        decision = 1 if seen > 0 else -1

        # logic at edge n acts on the decision of edge n - 1
        if n > 0:
            accumulated += pending
            if n % update == 0:
                integ += integral * accumulated
                code = int(math.floor((integ + proportional * accumulated) / FRACTION + 0.5))
                accumulated = 0
        codes[n] = code
        pending = decision

        # feedback period with this cycle's code
        relative = 1.0 + lsb * (code - ideal)
        feedback += REF_PERIOD_PS / relative - REF_PERIOD_PS
    return phase, codes


# ==============================================================================
# Step response figures
# ==============================================================================

def step_response(settings, lsb, start_phase_ps, start_error, cycles=400, tail=128):
    """Figures of the response to a start phase and frequency error.

    Returns the first cycle where the phase error changes sign (crossing),
    the largest error after it (overshoot_ps), the peak error over the last
    tail cycles (ringing_ps), and the first cycle from which the error stays
    within 1.5 times that peak (settled).
    """
    phase, codes = run(settings, lsb, start_phase_ps, start_error, cycles)
    if tail >= cycles // 2:
        raise GearError("the tail must be shorter than half the run")
    signs = np.sign(phase)
    flips = np.nonzero(signs[1:] != signs[0])[0]
    crossing = int(flips[0]) + 1 if flips.size else None
    ringing = float(np.max(np.abs(phase[-tail:])))
    bound = 1.5 * ringing
    outside = np.nonzero(np.abs(phase) > bound)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    overshoot = float(np.max(np.abs(phase[crossing:]))) if crossing is not None else None
    return dict(crossing=crossing, overshoot_ps=overshoot, ringing_ps=ringing, settled=settled,
                phase=phase, codes=codes)


def acquire(acquisition, tracking, lsb, start_phase_ps, start_error, cycles=1000,
            window=64, sum_max=16, run_max=16):
    """Acquisition gear until the lock rule holds, then the tracking gear.

    The lock rule is checked every quarter window over the last window of
    decisions: the sum of signs within sum_max and no run longer than
    run_max. At the shift the acquisition gear's proportional term stays in
    the integrator. Returns the lock cycle (None without lock) and the phase
    error per cycle.
    """
    for settings in (acquisition, tracking):
        _check(settings, lsb, cycles)
    if tracking["update"] != 1:
        raise GearError("the tracking gear updates every cycle")
    cycles = int(cycles)
    ideal = -start_error / lsb
    integ = held = accumulated = code = 0
    feedback = start_phase_ps
    pending = 0
    signs = []
    runs = []
    gear_now = acquisition
    lock = None
    phase = np.empty(cycles)

    for n in range(cycles):
        phase[n] = feedback
        decision = 1 if feedback > 0 else -1
        if n > 0:
            if gear_now is acquisition:
                accumulated += pending
                if n % acquisition["update"] == 0:
                    integ += acquisition["integral"] * accumulated
                    held = acquisition["proportional"] * accumulated
                    code = int(math.floor((integ + held) / FRACTION + 0.5))
                    accumulated = 0
            else:
                integ += held + tracking["integral"] * pending
                held = 0
                code = int(math.floor((integ + tracking["proportional"] * pending) / FRACTION + 0.5))
            runs.append(runs[-1] + 1 if signs and signs[-1] == pending else 1)
            signs.append(pending)
            if (gear_now is acquisition and len(signs) >= window and len(signs) % (window // 4) == 0
                    and abs(sum(signs[-window:])) <= sum_max and max(runs[-window:]) <= run_max):
                gear_now = tracking
                lock = n
        pending = decision
        feedback += REF_PERIOD_PS / (1.0 + lsb * (code - ideal)) - REF_PERIOD_PS
    return lock, phase


def pull_in_range(settings, lsb, cycles=600, start_phase_ps=0.0):
    """Largest start frequency error (fraction, either sign) pulled in without a cycle slip."""
    def slips(error):
        return any(np.max(np.abs(run(settings, lsb, start_phase_ps, sign * error, cycles)[0])) > REF_PERIOD_PS / 2
                   for sign in (1, -1))

    low, high = 0.0, 0.05
    if slips(low):
        return 0.0
    for _ in range(30):
        middle = (low + high) / 2
        if slips(middle):
            high = middle
        else:
            low = middle
    return low


def transfer(settings, lsb, frequency_hz, amplitude_ps=2.0, jitter_ps=1.0, periods=24, seed=1):
    """Magnitude of the reference-to-feedback phase transfer at one tone.

    A sine of amplitude_ps at frequency_hz moves the reference edges, and a
    sine at that frequency is fitted to the feedback edge times over whole
    periods after the first quarter of the run.
    """
    if not frequency_hz > 0:
        raise GearError("tone frequency must be positive")
    per_cycle = frequency_hz * REF_PERIOD_PS * 1e-12
    cycles = int(math.ceil(periods / per_cycle))
    skip = int(math.ceil((periods // 4) / per_cycle))
    time = np.arange(cycles + 1)
    reference = amplitude_ps * np.sin(2 * math.pi * per_cycle * time)
    phase, _ = run(settings, lsb, 0.0, 0.0, cycles, reference_ps=reference, jitter_ps=jitter_ps, seed=seed)
    feedback = phase + reference[:-1]
    keep = slice(skip, skip + int(round((periods - periods // 4) / per_cycle)))
    angle = 2 * math.pi * per_cycle * time[:-1][keep]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(angle.size)])
    fitted, *_ = np.linalg.lstsq(basis, feedback[keep], rcond=None)
    return float(math.hypot(fitted[0], fitted[1]) / amplitude_ps)


# ==============================================================================
# Gain table
# ==============================================================================

CANDIDATES = ((4, 32), (3, 32), (2, 32), (2, 16), (1, 16))
TRACKING = (1, 4)


def figures(beta, alpha, starts=((154.0, 0.002), (154.0, -0.002), (308.0, 0.002), (308.0, -0.002))):
    """Worst figures of one acquisition gear over the fine LSB range and the starts."""
    settings = gear(beta, alpha, 4)
    tracking = gear(*TRACKING, 1)
    worst = dict(ringing_ps=0.0, settled_60ps=0, lock=0, after_lock_ps=0.0,
                 pull_in_pct=100.0)
    for lsb in LSB_RANGE:
        worst["pull_in_pct"] = min(worst["pull_in_pct"], 100.0 * pull_in_range(settings, lsb))
        for start_phase, start_error in starts:
            phase, _ = run(settings, lsb, start_phase, start_error, 800)
            outside = np.nonzero(np.abs(phase) > 60.0)[0]
            worst["settled_60ps"] = max(worst["settled_60ps"], int(outside[-1]) + 1 if outside.size else 0)
            worst["ringing_ps"] = max(worst["ringing_ps"], float(np.max(np.abs(phase[-200:]))))
            lock, phase = acquire(settings, tracking, lsb, start_phase, start_error)
            worst["lock"] = max(worst["lock"], lock if lock is not None else 10 ** 6)
            if lock is not None:
                worst["after_lock_ps"] = max(worst["after_lock_ps"], float(np.max(np.abs(phase[lock:lock + 64]))))
    return worst


def main():
    print("beta_a alpha_a  ringing_ps  settled_60ps  lock  after_lock_ps  pull_in_pct")
    for beta, alpha in CANDIDATES:
        row = figures(beta, alpha)
        never = row["ringing_ps"] > 60.0
        print(f"{beta:6d} {alpha:7d}  {row['ringing_ps']:10.1f}  "
              f"{'never' if never else row['settled_60ps']:>12}  {row['lock']:4d}  "
              f"{row['after_lock_ps']:13.0f}  {row['pull_in_pct']:11.2f}")


if __name__ == "__main__":
    main()
