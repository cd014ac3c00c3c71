# ------------------------------------------------------------------------------
# tests/test_outbuf.py    gated clock figures of the output buffer bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bbpll.detector import gate_errors, gate_glitches, smallest_swing
from bbpll.waveform import WaveformError

VDD    = 0.7
PERIOD = 100e-12
STEP   = 1e-12
DELAY  = 0.3 * PERIOD
STOP   = 60 * PERIOD


def ramp_wave(time, pulses):
    """High over each (start, width), 4 ps edges."""
    value = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start) / 4e-12, 0, 1)
        fall = np.clip((time - start - width) / 4e-12, 0, 1)
        value += VDD * (rise - fall)
    return value


def enable_windows(first=5.6, length=8.52, gap=8.48, count=3):
    windows, start = [], first * PERIOD
    for _ in range(count):
        windows.append((start, length * PERIOD))
        start += (length + gap) * PERIOD
    return windows


def gated(windows, drop=(), extra=(), stuck=None):
    """Output of an ideal gate: en sampled on the falling clock edge at
    (k + 0.5) periods, one more flop, then a pulse on the rising edge 1.5
    periods after the first sample, delayed by DELAY."""
    time = np.arange(0.0, STOP, STEP)
    enable = ramp_wave(time, windows)
    pulses = []
    for index in range(int(STOP / PERIOD)):
        sample = (index - 1.5) * PERIOD
        level = any(start <= sample < start + width for start, width in windows)
        if stuck is not None:
            level = stuck
        if level and index not in drop:
            pulses.append((index * PERIOD + DELAY, PERIOD / 2))
    pulses += [(at * PERIOD, PERIOD / 2) for at in extra]
    return time, enable, ramp_wave(time, pulses)


# ==============================================================================
# Clean gate
# ==============================================================================

def test_clean_gate_has_no_glitch():
    time, enable, out = gated(enable_windows())
    parts = gate_glitches(time, enable, out, VDD, PERIOD)
    assert parts["glitches"] == 0
    assert parts["disabled_edges"] == 0
    assert parts["count_errors"] == 0
    assert parts["pulses"] == 3 * 8


@pytest.mark.parametrize("first", [5.0, 5.25, 5.5, 5.75, 5.99])
@pytest.mark.parametrize("length", [8.01, 8.5, 8.99])
def test_clean_gate_at_every_phase(first, length):
    time, enable, out = gated(enable_windows(first=first, length=length))
    assert gate_glitches(time, enable, out, VDD, PERIOD)["glitches"] == 0


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_sampling_aperture_is_not_a_count_error(shift):
    # A flop whose setup differs for rising and falling data sees an enable
    # of 8.01 periods as 7.96 or 8.06 periods long.
    windows = enable_windows(first=5.499, length=8.01)
    seen = [(start - shift * PERIOD / 2, width + shift * PERIOD) for start, width in windows]
    time, _, out = gated(seen)
    enable = ramp_wave(time, windows)
    assert gate_glitches(time, enable, out, VDD, PERIOD)["count_errors"] == 0


# ==============================================================================
# Broken gates
# ==============================================================================

def test_gate_stuck_open_fails_with_full_swing():
    time, enable, out = gated(enable_windows(), stuck=True)
    parts = gate_glitches(time, enable, out, VDD, PERIOD)
    assert parts["short_pulses"] == 0
    assert parts["disabled_edges"] > 0
    assert parts["glitches"] > 0
    assert smallest_swing(time, out, PERIOD, 10 * PERIOD, 40 * PERIOD) == pytest.approx(VDD, abs=1e-3)


def test_gate_stuck_closed_fails_on_count():
    time, enable, out = gated(enable_windows(), stuck=False)
    parts = gate_glitches(time, enable, out, VDD, PERIOD)
    assert parts["count_errors"] == 3 * 8
    assert parts["glitches"] == 3 * 8


@pytest.mark.parametrize("window", [0, 2])
def test_one_dropped_pulse_is_one_error(window):
    windows = enable_windows()
    start = windows[window][0]
    first = int(np.ceil(start / PERIOD + 1.5))
    time, enable, out = gated(windows, drop=(first + 3,))
    parts = gate_glitches(time, enable, out, VDD, PERIOD)
    assert parts["count_errors"] == 1
    assert parts["glitches"] == 1


def test_one_pulse_while_closed_is_one_error():
    windows = enable_windows()
    closed_at = (windows[0][0] + windows[0][1]) / PERIOD + 5
    time, enable, out = gated(windows, extra=(closed_at,))
    parts = gate_glitches(time, enable, out, VDD, PERIOD)
    assert parts["disabled_edges"] == 1
    assert parts["count_errors"] == 0
    assert parts["glitches"] == 1


def test_low_leak_while_closed_counts():
    time, enable, out = gated(enable_windows())
    closed = (time > 18 * PERIOD) & (time < 18.3 * PERIOD)
    out[closed] = 0.2 * VDD
    assert gate_glitches(time, enable, out, VDD, PERIOD)["disabled_edges"] == 1


def test_pulses_before_power_up_are_not_judged():
    time, enable, out = gated(enable_windows(), extra=(1.0,))
    assert gate_glitches(time, enable, out, VDD, PERIOD)["glitches"] == 0


# ==============================================================================
# Garbled input
# ==============================================================================

def test_gate_errors_refuse_unpaired_or_swapped_edges():
    time, _, out = gated(enable_windows())
    with pytest.raises(WaveformError):
        gate_errors(time, out, [5e-10, 2e-9], [1.3e-9], VDD, PERIOD)
    with pytest.raises(WaveformError):
        gate_errors(time, out, [1.3e-9], [5e-10], VDD, PERIOD)
    with pytest.raises(WaveformError):
        gate_errors(time, out, [], [], VDD, PERIOD)
    with pytest.raises(WaveformError):
        gate_errors(time, out, [np.nan], [1.3e-9], VDD, PERIOD)


def test_gate_errors_refuse_edges_outside_the_record():
    time, _, out = gated(enable_windows())
    with pytest.raises(WaveformError):
        gate_errors(time, out, [1e-10], [1.3e-9], VDD, PERIOD)
    with pytest.raises(WaveformError):
        gate_errors(time, out, [1e-9], [STOP + 1e-9], VDD, PERIOD)


def test_gate_glitches_refuse_garbled_waveform():
    time, enable, out = gated(enable_windows())
    with pytest.raises(WaveformError):
        gate_glitches(time, enable[:-1], out, VDD, PERIOD)
    out[100] = np.nan
    with pytest.raises(WaveformError):
        gate_glitches(time, enable, out, VDD, PERIOD)
    with pytest.raises(WaveformError):
        gate_glitches(time, enable, np.zeros_like(time), VDD, 0.0)
