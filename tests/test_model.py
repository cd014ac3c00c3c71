# ------------------------------------------------------------------------------
# tests/test_model.py    table DCO and divider start in ngspice
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bbpll import model_deck, model_run, vcd

ROOT = Path(__file__).resolve().parent.parent
CODES = [(0, 0), (3, 115), (16, 143), (31, 255)]
TOOLS = shutil.which("ngspice") and shutil.which("openvaf")
STEP  = 3.07692e-12               # 50 steps a cycle of 6.5 GHz


def table():
    bands = np.arange(32)
    f_lo = 2.25e9 * (1 + 0.12 * bands - 0.0017 * bands ** 2)
    return dict(f_lo=list(f_lo), f_hi=list(f_lo * (1.21 - 0.002 * bands)),
                curve=[-0.36, 0.2, -0.08], bend=[-0.18, 0.17, -0.09])


def compile_model(folder):
    done = subprocess.run(["openvaf", str(ROOT / "model/dco.va"), "-o", str(folder / "dco.osdi")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'dco.osdi'}\n")


def run(folder, text, name):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    return vcd.read(folder / f"{name}.vcd")


def sources(prefix, band, fine, track=8):
    lines = [f"v{prefix}b{k} {prefix}band{k} 0 {0.7 if band >> k & 1 else 0}" for k in range(5)]
    lines += [f"v{prefix}f{k} {prefix}fine{k} 0 {0.7 if fine >> k & 1 else 0}" for k in range(8)]
    lines += [f"v{prefix}t{k} {prefix}track{k} 0 {0.7 if track >> k & 1 else 0}" for k in range(4)]
    return "\n".join(lines)


def weighted():
    return dict(table(), weights=[1.15, 1.03, 1.02, 1.01, 0.7, 1.0, 1.0, 1.0], fine_offset=4.5)


def instance(prefix, phase0=0.3, t_start=1e-9, dco_table=None):
    pins = " ".join([f"{prefix}band{k}" for k in range(4, -1, -1)] + [f"{prefix}fine{k}" for k in range(7, -1, -1)]
                    + [f"{prefix}track{k}" for k in range(3, -1, -1)])
    return f"""n{prefix}dco vdda 0 {pins} {prefix}ck {prefix}out {prefix}table
.model {prefix}table dco
{model_deck.dco_parameters(dco_table or table(), phase0, t_start)}
a{prefix}clock [{prefix}ck] [{prefix}ck_d] sense"""


# ==============================================================================
# Band table selection and edge timing
# ==============================================================================

@pytest.mark.skipif(not TOOLS, reason="ngspice or openvaf missing")
@pytest.mark.parametrize("band, fine, dco_table, track, step", [(band, fine, None, 8, STEP) for band, fine in CODES]
                         + [(16, 143, weighted(), 8, STEP), (16, 144, weighted(), 8, STEP), (16, 143, None, 2, STEP),
                            (16, 143, dict(table(), track_weight=0.3), 13, STEP),
                            (16, 143, dict(table(), track_weight=0.24, track_bits=[1.0, 1.1, 0.9, 0.8]), 7, STEP),
                            (16, 143, None, 8, model_run.max_step_for(26)),
                            (3, 115, None, 8, model_run.max_step_for(13))])
def test_table_dco_runs_at_the_table_frequency_with_fixed_edge_lag(tmp_path, band, fine, dco_table, track, step):
    compile_model(tmp_path)
    text = f"""table dco at band {band}, fine {fine}, track {track}
vdda vdda 0 0.7
{sources('u', band, fine, track)}
{instance('u', dco_table=dco_table)}
.model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.option method=trap
.tran {step:.5e} 21n 0 {step:.5e}
.control
run
eprvcd uck_d > dco.vcd
.endc
.end
"""
    signals = run(tmp_path, text, "dco")
    frequency = float(model_deck.table_frequency(dco_table or table(), band, fine, track))
    if track != 8:
        assert frequency != pytest.approx(float(model_deck.table_frequency(dco_table or table(), band, fine)),
                                          rel=1e-5)
    rises = signals["uck_d"].edges("rise")
    rises = rises[rises > 1.3e-9]
    assert rises.size > 20
    count = np.round((rises - 1e-9) * frequency + 0.3)
    lag = rises - (1e-9 + (count - 0.3) / frequency)
    # every crossing leaves the bridge CLOCK_LAG later, whatever the step
    assert np.ptp(lag) < 0.01e-12, np.round(lag * 1e12, 4)
    assert np.mean(lag) == pytest.approx(model_deck.CLOCK_LAG, abs=0.01e-12)


# ==============================================================================
# Divider release and start error
# ==============================================================================

@pytest.mark.skipif(not TOOLS, reason="ngspice or openvaf missing")
@pytest.mark.parametrize("modulus, error", [(26, 100e-12), (13, -300e-12)])
def test_start_timing_sets_the_first_feedback_edge(tmp_path, modulus, error):
    compile_model(tmp_path)
    fits = dict(dco=table(), detector=dict(balance=0.4e-12, resolve=40e-12),
                divider={13: dict(delay=195e-12, duty=9 / 13, modulus=13, sync=1, high_first=7.03, high_second=11.03),
                         26: dict(delay=130e-12, duty=16 / 26, modulus=26, sync=1)})
    corner = dict(rscale=1.0, cscale=1.0, wire=1)
    band, fine = (16, 150) if modulus == 26 else (3, 110)
    edges = model_deck.reference_edges(14)
    start = model_run.start_timing(corner, fits, modulus, edges, band, fine, error)
    period = 1 / start["frequency"]
    delays = model_deck.divider_delays(fits, modulus, period)
    value = modulus - 16 if modulus >= 16 else modulus - 8
    pins = [(value >> k) & 1 for k in range(3, -1, -1)] + [int(modulus < 16)]
    pin_lines = "\n".join(f"apin{k} p{k}_d {'high' if bit else 'low'}" for k, bit in enumerate(pins))
    text = f"""divider start
vdda vdda 0 0.7
{sources('', band, fine)}
{instance('', start['phase0'], start['t_start'])}
{pin_lines}
.model high d_pullup(load=0)
.model low d_pulldown(load=0)
ahold [hold_d] hold
.model hold d_source(input_file="hold.txt")
{model_deck.low_pins(delays['low'], delays['low_second'])}
xdivider ck_d p0_d p1_d p2_d p3_d p4_d hold_d low4_d low3_d low2_d low1_d low0_d
+ next4_d next3_d next2_d next1_d next0_d div_d divb_d divider_model_synced
+ rise_delay={delays['rise_delay']:.6e} fall_delay={delays['fall_delay']:.6e}
.include {ROOT / 'model/divider.sp'}
.model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.option method=trap
.tran {period / 50:.5e} {edges[model_deck.START_CYCLE] + 8.5e-9:.6e} 0 {period / 50:.5e}
.control
run
eprvcd div_d > divider.vcd
.endc
.end
"""
    (tmp_path / "hold.txt").write_text(f"0 1s\n{start['release']:.12e} 0s\n")
    signals = run(tmp_path, text, "divider")
    first = signals["div_d"].edges("rise")[0] + model_deck.EDGE / 2
    crossing = edges[model_deck.START_CYCLE] + model_deck.reference_lag(corner)
    assert first - crossing == pytest.approx(error, abs=0.05e-12)
    # high for the fitted high times, alternating at N = 13
    rises = signals["div_d"].edges("rise")
    falls = signals["div_d"].edges("fall")
    highs = [(falls[falls > rise][0] - rise) / period for rise in rises[:2]]
    expected = [7.03, 11.03] if modulus == 13 else [16, 16]
    assert highs == pytest.approx(expected, abs=0.01)


# ==============================================================================
# Detector model threshold
# ==============================================================================

def detector_case(folder, name, balances, skews, first_late):
    """The detector model alone: reference edges every 4 ns, div rising skews[k]
    after edge k, sampled at the balance points after each history. Returns
    late after each edge."""
    detector = dict(balance=0.5 * sum(balances), balance_early=balances[0], balance_late=balances[1],
                    resolve=40e-12)
    corner = dict(vdd=0.7, rscale=1.0, cscale=1.0, wire=1.0)
    offsets = model_deck.sampling_offsets(corner, detector)
    lag = model_deck.reference_lag(corner)
    edges = 1e-9 + 4e-9 * np.arange(len(skews))
    for which, offset in offsets.items():
        (folder / f"{name}_{which}.txt").write_text(model_deck.sample_table(edges, offset))
    # div_d is the digital feedback half an edge ahead of its crossing
    rows = ["0 0s"]
    if first_late:
        rows = ["0 1s", "0.5e-9 0s"]
    for edge, skew in zip(edges, skews):
        rise = edge + lag + skew - model_deck.EDGE / 2
        rows += [f"{rise:.15e} 1s", f"{rise + 2e-9:.15e} 0s"]
    (folder / f"{name}_div.txt").write_text("\n".join(rows) + "\n")
    text = f"""detector model threshold
.include {ROOT / 'model/detector.sp'}
asample_early [se] early_clock
asample_late [sl] late_clock
adecide [sd] decide_clock
adiv [div] div_source
.model early_clock d_source(input_file="{name}_early.txt")
.model late_clock d_source(input_file="{name}_late.txt")
.model decide_clock d_source(input_file="{name}_decide.txt")
.model div_source d_source(input_file="{name}_div.txt")
xdet se sl sd div late detector_model resolve=38e-12
vdummy dummy 0 0
rdummy dummy 0 1k
.tran 1p {edges[-1] + 3e-9:.6e}
.control
run
eprvcd late div > {name}.vcd
.endc
.end
"""
    signals = run(folder, text, name)
    return [int(signals["late"].at([edge + 1e-9])[0]) for edge in edges]


@pytest.mark.skipif(not TOOLS, reason="ngspice or openvaf missing")
@pytest.mark.parametrize("balances", [(-0.24e-12, -0.54e-12), (0.6e-12, -1.2e-12)])
def test_detector_model_splits_at_the_balance_of_its_history(tmp_path, balances):
    early, late = balances
    # after an early decision the split lies at the early balance, after a late one at the late balance
    skews = [-20e-12, early + 0.05e-12, -20e-12, early - 0.05e-12, 20e-12, late + 0.05e-12, 20e-12,
             late - 0.05e-12]
    decisions = detector_case(tmp_path, "split", balances, skews, first_late=False)
    assert decisions == [0, 1, 0, 0, 1, 1, 1, 0]


@pytest.mark.skipif(not TOOLS, reason="ngspice or openvaf missing")
def test_detector_model_one_picosecond_off_the_balance_is_caught(tmp_path):
    # a threshold moved by 1 ps, as an inverter ahead of the flop gave, flips these
    decisions = detector_case(tmp_path, "near", (0.4e-12, 0.4e-12), [-20e-12, 0.4e-12 - 0.5e-12,
                                                                      -20e-12, 0.4e-12 + 0.5e-12], first_late=False)
    assert decisions == [0, 0, 0, 1]
