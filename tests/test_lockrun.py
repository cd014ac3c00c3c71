# ------------------------------------------------------------------------------
# tests/test_lockrun.py    transistor run figures on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll import lockrun
from bbpll.settle import REF_FIRST, REF_PERIOD

VDD = 0.7
MODULUS = 26
EDGE = 20e-12
FIRST_CYCLE = 4
CYCLES = 12
OFFSET = 5e-12
SHORT_PERIOD = 6
ARM_DELAY = 1e-9
IDLE_CURRENT = -2e-3
ARMED_CURRENT = -5e-3
MONITOR_CODE = 70


def pulses(time, rises, width):
    """Clock level with linear edges of EDGE, high for width after each rise."""
    points, levels = [time[0]], [0.0]
    for rise in rises:
        points += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def level(time, changes, initial=0.0):
    """A logic level that switches to each (instant, value) with an edge of EDGE."""
    points, levels, value = [time[0]], [initial], initial
    for instant, new in changes:
        points += [instant - EDGE / 2, instant + EDGE / 2]
        levels += [value, new]
        value = new
    points.append(time[-1])
    levels.append(value)
    return np.interp(time, points, levels)


def waveforms(late=1, track_toggles=False):
    """A run in lock with the feedback OFFSET late, one feedback period of 25 DCO edges
    and a supply current that steps when the monitor is armed. The codes hold,
    unless track_toggles, which moves the tracking code between 8 and 9 at
    every reference edge."""
    total = FIRST_CYCLE + CYCLES
    stop = REF_FIRST + total * REF_PERIOD
    time = np.arange(0.0, stop, 1e-12)
    ref = REF_FIRST + REF_PERIOD * np.arange(total)
    feedback = ref + OFFSET
    first_edge = ref[FIRST_CYCLE]
    arm = first_edge + ARM_DELAY

    ticks = []
    for k, (start, stop_edge) in enumerate(zip(feedback[:-1], feedback[1:])):
        count = MODULUS - 1 if k == FIRST_CYCLE + SHORT_PERIOD else MODULUS
        ticks += list(start + (np.arange(count) + 0.5) * (stop_edge - start) / count)
    ticks = np.array(ticks)

    waves = {"time": time, "v(ref)": pulses(time, ref, REF_PERIOD / 2),
             "v(div_clk)": pulses(time, feedback, REF_PERIOD / 2),
             "v(xtop.ck_div)": pulses(time, ticks, np.median(np.diff(ticks)) / 2),
             "v(late)": np.full_like(time, VDD * late), "v(lock)": np.full_like(time, VDD),
             "v(mon_arm)": level(time, [(arm, VDD)]),
             "v(mon_done)": level(time, [(arm + 20e-9, VDD)]),
             "v(xtop.xmonitor.start)": level(time, [(ref[FIRST_CYCLE + 1] + 10e-12, VDD)]),
             "i(vdda)": np.where(time < arm, IDLE_CURRENT, ARMED_CURRENT)}
    for k in range(8):
        waves[f"v(fine{k})"] = np.full_like(time, VDD * ((141 >> k) & 1))
    track = np.full_like(time, 8.0)
    if track_toggles:
        track = 8.0 + (np.floor((time - REF_FIRST) / REF_PERIOD) % 2 == 1)
    for k in range(4):
        waves[f"v(track{k})"] = VDD * ((track.astype(int) >> k) & 1)
    for k in range(5):
        waves[f"v(band{k})"] = np.full_like(time, VDD * ((16 >> k) & 1))
    for k in range(7):
        waves[f"v(mon_code{k})"] = np.full_like(time, VDD * ((MONITOR_CODE >> k) & 1))
    return waves, first_edge


def result_of(waves, first_edge):
    record = lockrun.cycles(waves, VDD, first_edge)
    return dict(waves=waves, record=record, vdd=VDD, first_edge=first_edge, modulus=MODULUS,
                dead_zone_ps=3.0, arm_edge=first_edge)


@pytest.fixture(scope="module")
def known():
    waves, first_edge = waveforms()
    return lockrun.figures(result_of(waves, first_edge))


def test_offset_of_five_ps(known):
    assert known["error_ps"] == pytest.approx(np.full(CYCLES, 5.0), abs=0.05)
    assert known["static_error_ps"] == pytest.approx(5.0, abs=0.05)


def test_supply_current_averaged_until_the_monitor_is_armed(known):
    assert known["power_mw"] == pytest.approx(-IDLE_CURRENT * VDD * 1e3, rel=1e-3)


def test_no_power_without_the_tdc():
    waves, first_edge = waveforms()
    figures = lockrun.figures(dict(result_of(waves, first_edge), tdc=False))
    assert np.isnan(figures["power_mw"])
    assert figures["static_error_ps"] == pytest.approx(5.0, abs=0.05)


def test_monitor_without_tdc_keeps_the_front_end():
    full = lockrun.monitor_text(True)
    front = lockrun.monitor_text(False)
    assert "spice/tdc.sp" in full and "spice/monitor.sp" in full
    assert ".include" not in front and "mon_front" in front and "monitor_inv" in front
    assert " tdc\n" not in front and "tdc_ring" not in front
    assert all(f"r{name} {name} vss" in front for name in ["done"] + [f"c{k}" for k in range(7)])


def test_period_of_25_edges_is_a_count_error(known):
    assert known["count_errors"] == 1
    assert known["counts"][SHORT_PERIOD] == MODULUS - 1
    assert sorted(set(known["counts"])) == [MODULUS - 1, MODULUS]


def test_late_feedback_with_late_decisions_has_no_sign_error(known):
    assert known["sign_errors"] == 0


def test_swapped_late_is_a_sign_error_every_cycle():
    waves, first_edge = waveforms(late=0)
    figures = lockrun.figures(result_of(waves, first_edge))
    assert figures["sign_errors"] == CYCLES - 1


def test_stuck_code_is_not_locked(known):
    rule = known["rule"]
    assert not rule["locked"]
    assert rule["code_moves"] == 0 and rule["judged"] == 8


def test_moving_tracking_code_counts_as_code_moves():
    waves, first_edge = waveforms(track_toggles=True)
    figures = lockrun.figures(result_of(waves, first_edge))
    assert set(figures["track"]) == {8, 9}
    assert figures["rule"]["code_moves"] >= 6


def test_monitor_conversion_read_at_its_edge(known):
    assert known["monitor"]["done"]
    assert known["monitor"]["code"] == MONITOR_CODE
    assert known["monitor"]["error_ps"] == pytest.approx(5.0, abs=0.05)


def test_missing_vector_fails():
    waves, first_edge = waveforms()
    del waves["v(div_clk)"]
    with pytest.raises(lockrun.LockRunError):
        lockrun.cycles(waves, VDD, first_edge)


def test_missing_feedback_edge_fails():
    waves, first_edge = waveforms()
    time = waves["time"]
    gap = (time > first_edge + 3 * REF_PERIOD - 0.5e-9) & (time < first_edge + 3.6 * REF_PERIOD)
    waves["v(div_clk)"] = np.where(gap, 0.0, waves["v(div_clk)"])
    with pytest.raises(lockrun.LockRunError):
        lockrun.figures(result_of(waves, first_edge))


def test_reference_step_moves_every_later_edge():
    edges = lockrun.reference_edges(10e-12, 8, step=30e-12, step_index=5)
    plain = REF_FIRST + REF_PERIOD * np.arange(8)
    assert edges[0] == REF_FIRST
    assert np.diff(edges - plain).tolist() == pytest.approx([10e-12, 0, 0, 0, 30e-12, 0, 0])
    with pytest.raises(lockrun.LockRunError):
        lockrun.reference_edges(0.0, 8, step=30e-12, step_index=0)


# ==============================================================================
# Start phase
# ==============================================================================

@pytest.mark.parametrize("reset_period, middle_period, probe_period",
                         [(155.4e-12, 155.4e-12, 153.9e-12), (224.0e-12, 150.0e-12, 153.9e-12),
                          (112.0e-12, 104.0e-12, 108.5e-12)])
def test_start_phase_lands_the_first_edge_on_target(reset_period, middle_period, probe_period):
    # DCO edges at the reset period, then at a middle period once the band
    # has changed, then at the probe's preset period once the fine code has.
    # The main run presets a code 0.3% faster and shifts the reference, which
    # moves both code changes. The shorter periods put the release after them.
    ratio, delay, target = 1.003, 60.0e-12, 0.43e-12
    band_change = REF_FIRST + (lockrun.CODES_CYCLE - 1) * REF_PERIOD + 70e-12
    fine_change = REF_FIRST + lockrun.CODES_CYCLE * REF_PERIOD + 70e-12
    start_edge = REF_FIRST + lockrun.START_CYCLE * REF_PERIOD
    middle = middle_period != reset_period

    def history(shift, period_after):
        # phase integrated piece by piece, one edge per whole cycle
        segments = [(band_change + shift, reset_period), (fine_change + shift, middle_period),
                    (start_edge + 2e-9, period_after)]
        edges, time, phase = [], 0.3e-9, 0.0
        for stop, period in segments:
            while time + (1.0 - phase) * period <= stop:
                time += (1.0 - phase) * period
                phase = 0.0
                edges.append(time)
            phase += (stop - time) / period
            time = stop
        return np.array(edges)

    release = start_edge - delay - (MODULUS + 0.5) * probe_period
    ticks = history(0.0, probe_period)
    first_after = int(np.searchsorted(ticks, release))
    feedback = ticks[first_after + MODULUS] + delay
    time = np.arange(0.0, start_edge + 1e-9, 1e-12)
    probe = {"time": time, "v(xtop.ck_div)": pulses(time, ticks, 40e-12),
             "v(div_clk)": pulses(time, [feedback], 1e-9)}
    for k in range(5):
        changes = [(band_change, VDD)] if middle and k == 0 else []
        probe[f"v(band{k})"] = level(time, changes, VDD * ((16 >> k) & 1))
    for k in range(8):
        probe[f"v(fine{k})"] = level(time, [(fine_change, VDD * ((143 >> k) & 1))], VDD * ((128 >> k) & 1))
    phase = lockrun.start_phase(probe, VDD, release, MODULUS, target, ratio)
    assert phase["changes"][1] == pytest.approx(fine_change, abs=1e-12)

    main_ticks = history(phase["shift"], probe_period / ratio)
    lead = release - ticks[first_after - 1]
    counted = int(np.searchsorted(main_ticks, phase["release"]))
    assert phase["release"] - main_ticks[counted - 1] == pytest.approx(lead, abs=0.05e-12)
    main_feedback = main_ticks[counted + MODULUS] + delay
    assert main_feedback - (start_edge + phase["shift"]) == pytest.approx(target, abs=0.05e-12)
    assert 0 <= phase["shift"] < 1.5 * probe_period
