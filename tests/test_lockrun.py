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
CYCLES = 16
WINDOW = 14
OFFSET = 1e-12
LIMIT = [0.5e-12, 1.5e-12, 0.5e-12, -0.5e-12, -1.5e-12, -0.5e-12]
WIDE_LIMIT = [4e-12, 5e-12, 4e-12, -4e-12, -5e-12, -4e-12]
SHORT_PERIOD = 6
ARM_CYCLE = 7
ARM_DELAY = ARM_CYCLE * REF_PERIOD + 1e-9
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


def waveforms(offset=OFFSET, limit=LIMIT, swapped=False, track_toggles=False):
    """A run in lock with the feedback offset late plus a limit cycle, one
    feedback period of 25 DCO edges and a supply current that steps when the
    monitor is armed. The decision is late while the limit cycle is above
    zero, or early with swapped. The codes hold, unless track_toggles, which
    moves the tracking code between 8 and 9 at every reference edge."""
    total = FIRST_CYCLE + CYCLES
    stop = REF_FIRST + total * REF_PERIOD
    time = np.arange(0.0, stop, 1e-12)
    ref = REF_FIRST + REF_PERIOD * np.arange(total)
    shape = np.array([limit[(k - FIRST_CYCLE) % len(limit)] if k >= FIRST_CYCLE else 0.0 for k in range(total)])
    feedback = ref + offset + shape
    decisions = (shape > 0) != swapped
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
             "v(late)": level(time, [(edge + 50e-12, VDD * late) for edge, late in zip(ref, decisions)]),
             "v(lock)": np.full_like(time, VDD),
             "v(mon_arm)": level(time, [(arm, VDD)]),
             "v(mon_done)": level(time, [(arm + 20e-9, VDD)]),
             "v(xtop.xmonitor.start)": level(time, [(ref[FIRST_CYCLE + ARM_CYCLE + 1] + 10e-12, VDD)]),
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
                dead_zone_ps=3.0, arm_edge=first_edge, window=WINDOW)


@pytest.fixture(scope="module")
def known():
    waves, first_edge = waveforms()
    return lockrun.figures(result_of(waves, first_edge))


def test_static_error_is_the_offset_over_whole_periods(known):
    shape = np.array([LIMIT[k % len(LIMIT)] for k in range(CYCLES)])
    assert known["error_ps"] == pytest.approx((OFFSET + shape) * 1e12, abs=0.05)
    assert known["static_error_ps"] == pytest.approx(OFFSET * 1e12, abs=0.05)
    assert known["static_span"] == (6, 12) and known["static_periods"] == 1


def test_static_error_needs_a_whole_period_in_the_window():
    waves, first_edge = waveforms()
    figures = lockrun.figures(dict(result_of(waves, first_edge), window=8))
    assert np.isnan(figures["static_error_ps"]) and "no whole limit-cycle period" in figures["static_note"]


def test_supply_current_averaged_until_the_monitor_is_armed(known):
    assert known["power_mw"] == pytest.approx(-IDLE_CURRENT * VDD * 1e3, rel=1e-3)
    assert known["power_cycles"] == ARM_CYCLE - 1


def test_power_needs_four_idle_cycles():
    waves, first_edge = waveforms()
    arm = first_edge + 4 * REF_PERIOD + 1e-9
    waves["v(mon_arm)"] = level(waves["time"], [(arm, VDD)])
    with pytest.raises(lockrun.LockRunError):
        lockrun.figures(result_of(waves, first_edge))


def test_no_power_without_the_tdc():
    waves, first_edge = waveforms()
    figures = lockrun.figures(dict(result_of(waves, first_edge), tdc=False))
    assert np.isnan(figures["power_mw"])
    assert figures["static_error_ps"] == pytest.approx(OFFSET * 1e12, abs=0.05)


def test_step_run_without_a_conversion_needs_no_arm():
    waves, first_edge = waveforms()
    waves["v(mon_arm)"] = np.zeros_like(waves["time"])
    figures = lockrun.figures(dict(result_of(waves, first_edge), tdc=False, arm_edge=None))
    assert np.isnan(figures["power_mw"]) and figures["power_cycles"] == 0
    assert not figures["monitor"]["done"]
    # with the TDC and a MON_CTRL write, an arm that never rises fails
    with pytest.raises(lockrun.LockRunError):
        lockrun.figures(result_of(waves, first_edge))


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


def test_decisions_that_follow_the_error_have_no_sign_error():
    waves, first_edge = waveforms(offset=0.0, limit=WIDE_LIMIT)
    assert lockrun.figures(result_of(waves, first_edge))["sign_errors"] == 0


def test_swapped_late_is_a_sign_error_every_cycle():
    waves, first_edge = waveforms(offset=0.0, limit=WIDE_LIMIT, swapped=True)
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
    assert known["monitor"]["error_ps"] == pytest.approx((OFFSET + LIMIT[(ARM_CYCLE + 1) % 6]) * 1e12, abs=0.05)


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
    plain = np.array([lockrun.edge_time(k) for k in range(8)])
    assert edges[0] == REF_FIRST
    assert np.diff(edges - plain).tolist() == pytest.approx([10e-12, 0, 0, 0, 30e-12, 0, 0])
    with pytest.raises(lockrun.LockRunError):
        lockrun.reference_edges(0.0, 8, step=30e-12, step_index=0)


def test_cycle_frequency_over_a_whole_feedback_period():
    waves, _ = waveforms()
    feedback = np.array([6e-9, 10e-9, 10e-9 + 4.001e-9])
    assert lockrun.cycle_frequency(waves, VDD, feedback, MODULUS, 16, 141) == pytest.approx(MODULUS / 4.001e-9)
    assert lockrun.cycle_frequency(waves, VDD, feedback[1:], MODULUS, 16, 141, period=0) == \
        pytest.approx(MODULUS / 4.001e-9)
    with pytest.raises(lockrun.LockRunError):
        lockrun.cycle_frequency(waves, VDD, feedback, MODULUS, 16, 140)
    with pytest.raises(lockrun.LockRunError):
        lockrun.cycle_frequency(waves, VDD, feedback[:2], MODULUS, 16, 141)
    moving, _ = waveforms(track_toggles=True)
    with pytest.raises(lockrun.LockRunError):
        lockrun.cycle_frequency(moving, VDD, np.array([5.5e-9, 9.5e-9, 13.5e-9]), MODULUS, 16, 141)


def test_probe_holds_its_codes_and_the_run_takes_the_reset_gains():
    assert lockrun._writes(16, 137, gains=0)[lockrun.PRESET_CYCLE + 1] == (lockrun.ADDRESS_GEAR_TRK, 0x8000)
    assert lockrun._writes(16, 137)[lockrun.PRESET_CYCLE + 1] == (lockrun.ADDRESS_GEAR_TRK, 0x8041)


def test_preset_start_writes_the_tracking_code_before_the_start():
    writes = lockrun._writes(16, 137, settled=True, track=6)
    assert writes[lockrun.PRESET_CYCLE] == (lockrun.ADDRESS_PRESET, 16 | 137 << 5 | 1 << 13 | 1 << 15)
    assert writes[lockrun.PRESET_CYCLE + 1] == (lockrun.ADDRESS_GEAR_TRK, 0x6041)
    assert writes[lockrun.START_CYCLE] == (lockrun.ADDRESS_CTRL, 0x1)
    assert lockrun.PRESET_CYCLE + 1 < lockrun.CODES_CYCLE
    with pytest.raises(lockrun.LockRunError):
        lockrun._writes(16, 137, track=16)


def test_lead_edges_are_short_and_the_cycles_from_the_band_change_whole():
    edges = lockrun.reference_edges(0.0, lockrun.START_CYCLE + 3)
    periods = np.diff(edges)
    lead = lockrun.LEAD_EDGES
    assert lead < lockrun.CODES_CYCLE
    assert periods[:lead] == pytest.approx([lockrun.LEAD_PERIOD] * lead)
    assert periods[lead:] == pytest.approx([REF_PERIOD] * (periods.size - lead))
    assert lockrun.edge_time(1.5, 1e-9) == pytest.approx(1e-9 + 1.5 * lockrun.LEAD_PERIOD)
    assert lockrun.edge_time(lockrun.CODES_CYCLE + 0.5) == pytest.approx(
        lockrun.edge_time(lockrun.CODES_CYCLE) + REF_PERIOD / 2)


def test_reference_falls_midway_in_every_cycle():
    edges = lockrun.reference_edges(0.0, 8)
    text = lockrun.reference_pwl(edges, edges[-1] + 1e-9)
    points = [tuple(float(value.strip("{}").replace("vdd", "0.7")) for value in line.split())
              for line in text.replace("+ ", "").split("\n")]
    rises = [time + EDGE / 2 for (time, low), (_, high) in zip(points, points[1:]) if low == 0 and high == 0.7]
    falls = [time + EDGE / 2 for (time, high), (_, low) in zip(points, points[1:]) if high == 0.7 and low == 0]
    assert rises == pytest.approx(list(edges), abs=1e-15)
    assert np.array(falls) - edges == pytest.approx(np.append(np.diff(edges), REF_PERIOD) / 2, abs=1e-15)


def test_writes_are_set_up_at_the_fall_before_their_edge():
    text = lockrun.stimulus(REF_FIRST, {2: (0x4, 0xffff), lockrun.START_CYCLE: (0x0, 0x1)}, 30e-9)
    times = [float(line.split()[0]) for line in text.splitlines()]
    enables = [line.split()[2] for line in text.splitlines()]
    rises = [time for time, (before, after) in zip(times[1:], zip(enables, enables[1:])) if (before, after) == ("0s", "1s")]
    assert rises == pytest.approx([lockrun.edge_time(1.5), lockrun.edge_time(lockrun.START_CYCLE - 0.5)], abs=1e-15)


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
    band_change = lockrun.edge_time(lockrun.CODES_CYCLE - 1) + 70e-12
    fine_change = lockrun.edge_time(lockrun.CODES_CYCLE) + 70e-12
    start_edge = lockrun.edge_time(lockrun.START_CYCLE)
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


def test_sign_is_judged_from_the_balance_point():
    # decisions that follow the error about zero read wrong against a balance
    # point far from zero, and every judged cycle counts on its own side
    waves, first_edge = waveforms(offset=0.0, limit=WIDE_LIMIT)
    result = result_of(waves, first_edge)
    plain = lockrun.figures(result)["sign"]
    assert plain["wrong"] == [] and plain["early"] > 0 and plain["late"] > 0
    result["dead_zone_ps"] = 0.4
    result["balance_ps"] = 4.5
    moved = lockrun.figures(result)["sign"]
    assert len(moved["wrong"]) > 0
    assert moved["late"] < plain["late"]
