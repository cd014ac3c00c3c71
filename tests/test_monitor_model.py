# ------------------------------------------------------------------------------
# tests/test_monitor_model.py    behavioural monitor and its fit
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bbpll import monitor_model
from bbpll.monitor_model import MonitorFitError
from bbpll.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent

# close to the fit at tt
PARAMS = dict(period_a0=397.8e-12, step_a=0.57e-12, trigger_a=13.6e-12,
              period_b0=397.8e-12, step_b=0.567e-12, trigger_b=15.0e-12,
              offset_div=127.8e-12, offset_cal=128.3e-12)
TRIM_A, TRIM_B = 35, 32
WINDOW = 60e-9
SKEWS = [-60e-12, 0.0, 35e-12, None]          # None: calibration


def ramps(time, rises, falls, edge=10e-12):
    """Levels 0 and 1 with linear edges centred on the given times."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    points.append((time[-1] + 1.0, 0.0))
    at, level = zip(*points)
    return np.interp(time, at, level)


def ring(period, first, start, laps, step=1e-12, stop=None):
    """Triggered ring: trig rises at start, out's edges follow a first lap."""
    stop = stop or start + first + period * (laps + 1)
    time = np.arange(0.0, stop, step)
    trig = ramps(time, [start], [stop + 1.0])
    rises = start + first + period * np.arange(laps)
    return time, trig, ramps(time, rises, rises + period / 2)


# ==============================================================================
# Fit on known ring waveforms
# ==============================================================================

def test_ring_timing_finds_period_and_first_edge():
    time, trig, out = ring(417.7e-12, 222.5e-12, 0.3e-9, laps=8)
    timing = monitor_model.ring_timing(time, trig, out, 0.5)
    assert timing["period"] == pytest.approx(417.7e-12, abs=0.05e-12)
    assert timing["first"] == pytest.approx(222.5e-12, abs=0.5e-12)


def test_ring_timing_takes_later_laps_past_a_long_first_lap():
    time, trig, out = ring(417.7e-12, 222.5e-12, 0.3e-9, laps=8)
    rises = 0.3e-9 + 222.5e-12 + 417.7e-12 * np.arange(8)
    rises[0] += 30e-12
    late_first = ramps(time, rises, rises + 200e-12)
    timing = monitor_model.ring_timing(time, trig, late_first, 0.5)
    assert timing["first"] == pytest.approx(222.5e-12, abs=0.5e-12)
    assert timing["first_lap"] == pytest.approx(252.5e-12, abs=1e-12)


def test_ring_timing_needs_laps():
    time, trig, out = ring(417.7e-12, 222.5e-12, 0.3e-9, laps=3)
    with pytest.raises(WaveformError):
        monitor_model.ring_timing(time, trig, out, 0.5)


def waves_of(params, trims, skew=11e-12):
    """Fit-run waveforms of two monitors that follow the model exactly."""
    stop = 4e-9
    waves = {}
    time = np.arange(0.0, stop, 1e-12)
    waves["time"] = time
    waves["v(ref)"] = ramps(time, [0.3e-9], [1.0])
    waves["v(div)"] = ramps(time, [0.3e-9 + skew], [1.0])
    for name, (trim_a, trim_b), offset in (("xcal", trims[0], params["offset_cal"]),
                                           ("xrun", trims[1], params["offset_div"] + skew)):
        period_a, period_b = monitor_model.periods(params, trim_a, trim_b)
        start, stopped = 0.302e-9, 0.302e-9 + offset
        for ring_name, trig, period, trigger in (("a", start, period_a, params["trigger_a"]),
                                                 ("b", stopped, period_b, params["trigger_b"])):
            _, trig_wave, out = ring(period, trigger + period / 2, trig, laps=7, stop=stop)
            waves[f"v({name}.xtdc.ring_{ring_name})"] = out
            waves[f"v({name}.{'start' if ring_name == 'a' else 'stop'})"] = trig_wave
    return waves


def test_fit_recovers_the_model_parameters():
    trims = ((TRIM_A, TRIM_B), (TRIM_A - 24, TRIM_B + 24))
    params, _ = monitor_model.measure(waves_of(PARAMS, trims), 1.0, trims)
    for name, value in PARAMS.items():
        tolerance = 0.01e-12 if name.startswith(("period", "step")) else 0.6e-12
        assert params[name] == pytest.approx(value, abs=tolerance), name


def test_fit_keeps_slow_and_fast_rings_apart():
    swapped = dict(PARAMS, period_a0=PARAMS["period_b0"] - 3e-12)
    trims = ((TRIM_A, TRIM_B), (TRIM_A - 24, TRIM_B + 24))
    params, _ = monitor_model.measure(waves_of(swapped, trims), 1.0, trims)
    found = monitor_model.periods(params, TRIM_A, TRIM_B)
    known = monitor_model.periods(swapped, TRIM_A, TRIM_B)
    assert known[0] < known[1]
    assert found[0] - found[1] == pytest.approx(known[0] - known[1], abs=0.05e-12)


def test_fit_fails_on_missing_vector_and_equal_trims():
    trims = ((TRIM_A, TRIM_B), (TRIM_A - 24, TRIM_B + 24))
    waves = waves_of(PARAMS, trims)
    del waves["v(xrun.xtdc.ring_b)"]
    with pytest.raises(MonitorFitError, match="missing"):
        monitor_model.measure(waves, 1.0, trims)
    same = ((TRIM_A, TRIM_B), (TRIM_A, TRIM_B + 24))
    with pytest.raises(MonitorFitError, match="differ"):
        monitor_model.measure(waves_of(PARAMS, same), 1.0, same)


def test_instance_parameters_refuse_garbage():
    assert "offset_cal=1.283000e-10" in monitor_model.instance_parameters(PARAMS)
    with pytest.raises(MonitorFitError):
        monitor_model.instance_parameters(dict(PARAMS, trigger_a=1e-12))
    with pytest.raises(MonitorFitError):
        monitor_model.instance_parameters(dict(PARAMS, offset_div=float("nan")))
    with pytest.raises(MonitorFitError):
        monitor_model.instance_parameters({k: v for k, v in PARAMS.items() if k != "step_b"})


def test_ring_a_fast_monitor_has_no_positive_lsb():
    bad = monitor_model.ring_a_fast(PARAMS, 5e-12)
    assert monitor_model.periods(bad, 63, 0)[1] - monitor_model.periods(bad, 63, 0)[0] == pytest.approx(5e-12)
    for trim_a in (0, 35, 63):
        for trim_b in (0, 32, 63):
            period_a, period_b = monitor_model.periods(bad, trim_a, trim_b)
            assert period_a < period_b
            assert monitor_model.laps(bad, 128e-12, trim_a, trim_b) is None


def test_short_offset_gives_code_zero_at_the_start_trims():
    short = monitor_model.offset_short(PARAMS)
    assert monitor_model.laps(short, short["offset_cal"], 63, 0) == 0
    assert monitor_model.laps(PARAMS, PARAMS["offset_cal"], 63, 0) > 0


# ==============================================================================
# Model code against interval over LSB (ngspice)
# ==============================================================================

def pwl(points):
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def model_deck():
    ref, div, arm, cal = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    for index, skew in enumerate(SKEWS):
        begin = index * WINDOW
        edge = begin + 1e-9
        arm += [(begin + 0.3e-9, 0), (begin + 0.32e-9, 0.7), (begin + WINDOW - 1e-9, 0.7),
                (begin + WINDOW - 0.98e-9, 0)]
        for points, at in ((ref, edge), (div, edge + (skew or 0.0))):
            points += [(at - 1e-12, 0), (at + 1e-12, 0.7), (at + 2e-9, 0.7), (at + 2.002e-9, 0)]
        if skew is None:
            cal += [(begin + 0.1e-9, 0), (begin + 0.12e-9, 0.7)]
    trims = [(TRIM_A >> k) & 1 for k in range(5, -1, -1)] + [(TRIM_B >> k) & 1 for k in range(5, -1, -1)]
    trim_nodes = " ".join("hi" if bit else "0" for bit in trims)
    stop = WINDOW * len(SKEWS)
    return f"""monitor model conversions
.param vdd=0.7
.include {ROOT / 'model/monitor.sp'}
vhi hi 0 0.7
vref ref 0 pwl({pwl(ref)})
vdiv div 0 pwl({pwl(div)})
varm arm 0 pwl({pwl(arm)})
vcal cal 0 pwl({pwl(cal)})
xm hi 0 ref div arm cal {trim_nodes} done c6 c5 c4 c3 c2 c1 c0 monitor_model
+ {monitor_model.instance_parameters(PARAMS)}
.tran 2p {stop:.6e} 0 2p
.control
set numdgt=12
run
eprint xm.xcore.start xm.xcore.stop > events.txt
wrdata codes.txt v(done) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
"""


def test_model_code_follows_interval_over_lsb(tmp_path):
    (tmp_path / "monitor.sp").write_text(model_deck())
    done = subprocess.run(["ngspice", "-b", "monitor.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]

    # event times of START and STOP
    rows = [line.split() for line in (tmp_path / "events.txt").read_text().split("\n")]
    rows = [row for row in rows if len(row) == 3 and row[1].endswith("s") and row[0][0].isdigit()]
    starts, stops, last = [], [], ("0s", "0s")
    for time, start, stop in rows:
        if start == "1s" and last[0] != "1s":
            starts.append(float(time))
        if stop == "1s" and last[1] != "1s":
            stops.append(float(time))
        last = (start, stop)
    assert len(starts) == len(stops) == len(SKEWS)

    data = np.loadtxt(tmp_path / "codes.txt")
    time, values = data[:, 0], data[:, 1::2]
    period_a, period_b = monitor_model.periods(PARAMS, TRIM_A, TRIM_B)
    lsb = period_a - period_b
    for index, (start, stop, skew) in enumerate(zip(starts, stops, SKEWS)):
        instant = (index + 1) * WINDOW - 2e-9
        levels = [np.interp(instant, time, values[:, k]) for k in range(8)]
        assert levels[0] > 0.6, f"conversion {index} never finished"
        code = int("".join("1" if level > 0.35 else "0" for level in levels[1:]), 2)
        interval = stop - start
        expected = (PARAMS["offset_cal"] if skew is None else PARAMS["offset_div"] + skew)
        assert interval == pytest.approx(expected, abs=2.1e-12)
        assert code == monitor_model.laps(PARAMS, interval, TRIM_A, TRIM_B)
        assert abs(code - interval / lsb) < 2
