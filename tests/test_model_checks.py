# ------------------------------------------------------------------------------
# tests/test_model_checks.py    bandwidth and calibration run helpers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bbpll import model_checks, model_deck, transfer
from bbpll.model_checks import CheckError
from bbpll.vcd import Signal

PARAMS = dict(period_a0=397.8e-12, step_a=0.57e-12, trigger_a=13.6e-12,
              period_b0=397.8e-12, step_b=0.567e-12, trigger_b=15.0e-12,
              offset_div=127.8e-12, offset_cal=128.3e-12)


# ==============================================================================
# Jitter of a ring at the phase-noise bound
# ==============================================================================

def test_ring_jitter_at_known_power_and_temperature():
    # 7.33 kT T / P at 300 K, 4 ns and 0.15 mW is 8.09e-25 s^2
    assert model_checks.ring_jitter(0.15e-3, 26.85) == pytest.approx(0.8996e-12, rel=1e-3)


def test_ring_jitter_falls_with_power_and_rises_with_temperature():
    low, high = model_checks.ring_jitter(0.1e-3, 25), model_checks.ring_jitter(0.4e-3, 25)
    assert low == pytest.approx(2 * high, rel=1e-9)
    assert model_checks.ring_jitter(0.2e-3, 110) > model_checks.ring_jitter(0.2e-3, 0)


@pytest.mark.parametrize("power, temp", [(0.0, 25), (-1e-3, 25), (float("nan"), 25), (1e-3, -300)])
def test_ring_jitter_refuses_garbage(power, temp):
    with pytest.raises(CheckError):
        model_checks.ring_jitter(power, temp)


# ==============================================================================
# Bandwidth run
# ==============================================================================

def test_acquisition_start_holds_the_gear():
    writes = model_checks.acquisition_writes(15, 140)
    ctrl = [data for _, address, data in writes if address == model_deck.ADDRESS["CTRL"]]
    preset = [data for _, address, data in writes if address == model_deck.ADDRESS["PRESET"]]
    assert ctrl == [0x11]
    assert preset == [15 | 140 << 5]


def test_gear_check_counts_cycles_outside_acquisition():
    tones = transfer.plan([10e6, 17e6], start=20, settle=10, count=100)
    state = np.full(tones[0].stop + 5, model_checks.STATE_ACQ)
    assert model_checks.held_in_acquisition(dict(seq_state=state), tones) == 0
    state[tones[0].start + 3] = 7
    state[5] = 7
    assert model_checks.held_in_acquisition(dict(seq_state=state), tones) == 1
    with pytest.raises(CheckError):
        model_checks.held_in_acquisition(dict(seq_state=state[:100]), tones)


def table():
    bands = np.linspace(2.2e9, 10e9, 32)
    return dict(f_lo=list(bands), f_hi=list(bands * 1.15), curve=[0.0, 0.0, 0.0], bend=[0.0, 0.0, 0.0])


def test_step_jitter_of_a_clean_record_is_zero_and_sees_added_jitter():
    dco = table()
    cycles = 200
    fine = np.where(np.arange(cycles) % 8 < 4, 120, 121)
    track = np.where(np.arange(cycles) % 16 < 8, 8, 11)
    band = np.full(cycles, 15)
    period = 26 / model_deck.table_frequency(dco, band, fine, track)
    feedback = 1e-9 + np.concatenate([[0.0], np.cumsum(period[:-1])])
    edges = 1e-9 + 4e-9 * np.arange(cycles)
    record = dict(fine=fine, track=track, band=band, ref_edges=edges, error=feedback - edges)
    assert model_checks.step_jitter(record, dco) < 1e-16
    # a tracking code left out of the expected period is seen
    untracked = dict(record, track=np.full(cycles, 8))
    assert model_checks.step_jitter(untracked, dco) > 1e-12
    noisy = dict(record, error=record["error"] + np.random.default_rng(1).normal(0, 1e-12, cycles))
    assert model_checks.step_jitter(noisy, dco) == pytest.approx(math.sqrt(2) * 1e-12, rel=0.2)
    start = dict(record, error=record["error"] + np.where(np.arange(cycles) < 20, 6e-12, 0.0) * (np.arange(cycles) % 2))
    assert model_checks.step_jitter(start, dco) > 1e-12
    assert model_checks.step_jitter(start, dco, first=21) < 1e-16


def test_step_jitter_needs_steady_codes():
    cycles = 40
    record = dict(fine=np.arange(cycles) % 2 + 100, track=np.full(cycles, 8), band=np.full(cycles, 15),
                  ref_edges=4e-9 * np.arange(cycles), error=np.zeros(cycles))
    with pytest.raises(CheckError):
        model_checks.step_jitter(record, table())


# ==============================================================================
# Calibration runs
# ==============================================================================

def bus_signals(prefix, width, changes):
    """Signals of a bus, most significant bit first, from (time, value) changes."""
    signals = {}
    for bit in range(width - 1, -1, -1):
        times = [time for time, _ in changes]
        states = [(value >> bit) & 1 for _, value in changes]
        signals[f"{prefix}{bit}_d"] = Signal(f"{prefix}{bit}_d", times, states)
    return signals


def monitor_signals(conversions):
    """Monitor nodes of a run: each conversion is (arm, done, code, cal, trim_a, trim_b)."""
    arm, done, cal = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    code, trim_a, trim_b = [(0.0, 0)], [(0.0, 35)], [(0.0, 32)]
    for armed, finished, value, mode, ta, tb in conversions:
        arm += [(armed, 1), (finished + 8e-9, 0)]
        done += [(finished, 1), (finished + 8.5e-9, 0)]
        code += [(finished - 1e-9, value), (finished + 8.5e-9, 0)]
        cal += [(armed - 1e-9, mode)]
        trim_a += [(armed - 1e-9, ta)]
        trim_b += [(armed - 1e-9, tb)]
    signals = {"mon_arm_d": Signal("mon_arm_d", *zip(*arm)), "mon_done_d": Signal("mon_done_d", *zip(*done)),
               "mon_cal_d": Signal("mon_cal_d", *zip(*cal))}
    signals.update(bus_signals("mon_code", 7, code))
    signals.update(bus_signals("mon_trim_a", 6, trim_a))
    signals.update(bus_signals("mon_trim_b", 6, trim_b))
    return signals


def test_conversions_and_offset_from_the_last_calibrations():
    runs = [(10e-9, 14e-9, 12, 1, 63, 0), (30e-9, 40e-9, 80, 1, 55, 8), (60e-9, 68e-9, 70, 1, 56, 7)]
    runs += [(100e-9 + 40e-9 * k, 110e-9 + 40e-9 * k, code, 1, 56, 7) for k, code in enumerate((70, 71, 71, 70))]
    converted = model_checks.conversions(monitor_signals(runs))
    assert [item["code"] for item in converted] == [12, 80, 70, 70, 71, 71, 70]
    assert (converted[1]["trim_a"], converted[1]["trim_b"]) == (55, 8)
    offset, codes = model_checks.calibration_offset(converted, samples=0)
    assert offset == pytest.approx(70.5)
    assert codes == [70, 71, 71, 70]


def test_offset_needs_enough_calibrations_at_the_final_trims():
    runs = [(10e-9, 14e-9, 12, 1, 63, 0), (30e-9, 40e-9, 71, 1, 56, 7), (60e-9, 68e-9, 70, 1, 56, 7)]
    converted = model_checks.conversions(monitor_signals(runs))
    with pytest.raises(CheckError):
        model_checks.calibration_offset(converted, samples=0)


def test_conversions_need_every_monitor_node():
    signals = monitor_signals([(10e-9, 14e-9, 12, 1, 63, 0)])
    del signals["mon_code3_d"]
    with pytest.raises(CheckError, match="mon_code3_d"):
        model_checks.conversions(signals)


def loop_record(cycles=200, lock_from=0, peak_ps=8.0, lost_at=None):
    error = peak_ps * 1e-12 * np.sin(np.arange(cycles) * 2 * np.pi / 9)
    lock = (np.arange(cycles) >= lock_from).astype(int)
    lost = np.zeros(cycles, dtype=int)
    if lost_at is not None:
        lost[lost_at:] = 1
        lock[lost_at:] = 0
    return dict(error=error, lock=lock, loss_of_lock=lost)


def test_loop_held_through_the_run():
    assert model_checks.loop_held(loop_record(), 11)["held"]


@pytest.mark.parametrize("record", [loop_record(lock_from=50), loop_record(lost_at=120),
                                    loop_record(peak_ps=45.0)])
def test_loop_not_held_when_lock_drops_or_phase_runs(record):
    assert not model_checks.loop_held(record, 11)["held"]


def test_loop_held_refuses_short_or_unequal_records():
    record = loop_record()
    with pytest.raises(CheckError):
        model_checks.loop_held(dict(record, lock=record["lock"][:100]), 11)
    with pytest.raises(CheckError):
        model_checks.loop_held(record, 197)


def test_not_finite_phase_is_not_held():
    record = loop_record()
    record["error"][70] = np.nan
    assert not model_checks.loop_held(record, 11)["held"]


def test_monitor_hook_wires_the_core_in_pin_order(tmp_path):
    edges = model_deck.reference_edges(20)
    hook = model_checks.monitor_hook(PARAMS, tmp_path, "run", edges)
    line = next(line for line in hook["instance"].split("\n") if line.startswith("xmonitor"))
    pins = line.split()[1:-1]
    assert pins[:4] == ["monitor_ref_d", "monitor_div_d", "mon_arm_d", "mon_cal_d"]
    assert pins[4:10] == [f"mon_trim_a{k}_d" for k in range(5, -1, -1)]
    assert pins[-8:] == ["mon_done_d"] + [f"mon_code{k}_d" for k in range(6, -1, -1)]
    rows = (tmp_path / "run_monitor_ref.txt").read_text().split("\n")
    assert float(rows[1].split()[0]) == pytest.approx(edges[0], abs=1e-18)
    assert rows[1].split()[1] == "1s" and rows[2].split()[1] == "0s"


def test_calibration_writes_set_samples_trims_then_search():
    writes = model_checks.calibration_writes(15, 140, trim_a=40, trim_b=20, samples=0)
    cycles = [cycle for cycle, _, _ in writes]
    assert cycles == sorted(cycles)
    mon = [data for _, address, data in writes if address == model_deck.ADDRESS["MON_CTRL"]][0]
    assert (mon >> 2) & 3 == 0 and (mon >> 4) & 63 == 40 and (mon >> 10) & 63 == 20 and mon & 3 == 0
    assert writes[-1][1:] == (model_deck.ADDRESS["CTRL"], 1 << 3)
    preset = [data for _, address, data in writes if address == model_deck.ADDRESS["PRESET"]][0]
    assert preset >> 13 & 1 == 1


# ==============================================================================
# Figures for the model bench
# ==============================================================================

def test_run_counts_a_check_that_cannot_give_its_figure(monkeypatch, tmp_path):
    def broken(corner, fits, folder):
        raise transfer.TransferError("transfer never falls below -3.0 dB inside the measured range")

    def calibrated(corner, fits, folder):
        good = dict(cal_fail=0, cal_fail_rose=0, offset_code=73.0, lsb=1.77e-12, expected_code=73, trim_a=33,
                    trim_b=30, loop=dict(held=True, peak_ps=7.0), conversions=[])
        bad = dict(cal_fail=1, cal_fail_rose=1, trim_a=35, trim_b=32, loop=dict(held=True, peak_ps=7.0))
        return dict(good=good, bad=bad, monitor=dict(params=PARAMS, cpu_s=45.0, devices=454), cpu_s=90.0,
                    sim_ns=2000.0)

    monkeypatch.setattr(model_checks, "bandwidth", broken)
    monkeypatch.setattr(model_checks, "calibration", calibrated)
    lines = []
    figures = model_checks.run(dict(name="tt"), {}, tmp_path, log=lines.append)
    assert figures["checks_failed"] == 1
    assert "acq_bandwidth_mhz" not in figures
    assert figures["cal_good_fail"] == 0 and figures["cal_bad_fail"] == 1 and figures["cal_bad_lock_held"] == 1
    assert figures["cal_good_offset_ps"] == pytest.approx(73.0 * 1.77)
    assert any("acquisition bandwidth failed" in line for line in lines)


def test_bandwidth_figures_in_bench_units():
    result = dict(bandwidth_hz=17.3e6, walk_rms=0.93e-12, step_jitter=0.4e-15, error_rms=17e-12, cpu_s=240.0,
                  sim_ns=9728.5, ring_power=0.139e-3, preset=(16, 143), seed=2, cycles=2431, max_step=6.15e-12,
                  tones=[dict(frequency=3.125e6, gain_db=4.5, phase_deg=16.6)])
    figures, comments = model_checks.bandwidth_figures(result)
    assert figures["acq_bandwidth_mhz"] == pytest.approx(17.3)
    assert figures["acq_jitter_ps"] == pytest.approx(0.93)
    assert figures["acq_ring_power_mw"] == pytest.approx(0.139)
    assert any("3.125 MHz" in line for line in comments)
