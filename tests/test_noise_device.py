# ------------------------------------------------------------------------------
# tests/test_noise_device.py    device noise at bias points, detector noise
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from bbpll import device_noise
from bbpll.device_noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases/noise"

NETLIST = """
.subckt other a b
N1 a b 0 0 nmos_rvt nfin=2 l=21n
.ends
.subckt dco vdda vss n1
N10 n1 n3 vp0 vdda pmos_rvt nfin=48 l=21n
N11 n1 n3 vn0 vss nmos_rvt nfin=48 l=21n
* N12 n2 n1 vp1 vdda pmos_rvt nfin=48 l=21n
Cw1 n1 0 {0.15f*wire*cscale}
.ends
"""


# ==============================================================================
# Netlist and raw files
# ==============================================================================

def test_devices_and_their_polarity():
    assert device_noise.devices(NETLIST, "dco") == {"n10": 1, "n11": -1}


def test_devices_of_a_missing_cell_or_unknown_model_fail():
    with pytest.raises(NoiseError):
        device_noise.devices(NETLIST, "bbpd")
    with pytest.raises(NoiseError):
        device_noise.devices(".subckt dco a\nN1 a a a a resistor_x\n.ends\n", "dco")


def test_raw_file_written_by_ngspice():
    vectors = device_noise.read_raw_ascii(CASES / "dco_bias_point_noise.txt")
    assert vectors["frequency"] == pytest.approx(np.logspace(3, 9, 7))
    # the node was forced through 0.1 ohm, so onoise/inoise is that impedance
    assert vectors["onoise_spectrum"] / vectors["inoise_spectrum"] == pytest.approx(np.full(7, 0.1), rel=1e-4)
    sources = device_noise.source_densities(vectors, ["n14", "n15", "n50"], "n3")
    flicker, white = sources["n15"]
    density = (vectors["onoise_n.x1.n15"] / 0.1) ** 2
    assert flicker / 1e3 + white == pytest.approx(density[0], rel=0.05)
    assert white == pytest.approx(density[-1], rel=0.05)


def test_truncated_or_missing_raw_file_fails(tmp_path):
    text = (CASES / "dco_bias_point_noise.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[: len(text) // 2])
    with pytest.raises(NoiseError):
        device_noise.read_raw_ascii(short)
    with pytest.raises(NoiseError):
        device_noise.read_raw_ascii(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Values:", "Numbers:"))
    with pytest.raises(NoiseError):
        device_noise.read_raw_ascii(garbled)


# ==============================================================================
# Flicker and white parts
# ==============================================================================

FREQUENCY = np.logspace(3, 9, 7)


def test_fit_of_a_known_spectrum():
    flicker, white, worst = device_noise.fit_flicker_white(FREQUENCY, 3e-18 / FREQUENCY + 2e-24)
    assert flicker == pytest.approx(3e-18, rel=1e-6)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert worst < 1e-6


def test_fit_of_pure_white_and_pure_flicker():
    assert device_noise.fit_flicker_white(FREQUENCY, np.full(7, 5e-24))[:2] == pytest.approx((0.0, 5e-24))
    flicker, white, _ = device_noise.fit_flicker_white(FREQUENCY, 7e-18 / FREQUENCY)
    assert flicker == pytest.approx(7e-18, rel=1e-6)
    assert white == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("density", [np.full(7, -1e-24), np.append(np.full(6, 1e-24), math.nan)])
def test_fit_of_a_bad_spectrum_fails(density):
    with pytest.raises(NoiseError):
        device_noise.fit_flicker_white(FREQUENCY, density)


def vectors_for(densities, impedance=0.1):
    vectors = {"frequency": FREQUENCY,
               "inoise_spectrum": np.full(7, 1e-10),
               "onoise_spectrum": np.full(7, 1e-10 * impedance)}
    for name, density in densities.items():
        vectors[f"onoise_n.x1.{name}"] = np.sqrt(density) * impedance
    return vectors


def test_current_densities_use_the_node_impedance():
    vectors = vectors_for({"n10": 4e-18 / FREQUENCY + 1e-24, "n11": np.full(7, 3e-24)}, impedance=0.5)
    sources = device_noise.source_densities(vectors, ["n10", "n11"], "n1")
    assert sources["n10"] == pytest.approx((4e-18, 1e-24), rel=1e-6)
    assert sources["n11"] == pytest.approx((0.0, 3e-24), rel=1e-6)


def test_missing_device_or_misfit_fails():
    vectors = vectors_for({"n10": np.full(7, 1e-24)})
    with pytest.raises(NoiseError):
        device_noise.source_densities(vectors, ["n10", "n11"], "n1")
    rising = vectors_for({"n10": 1e-42 * FREQUENCY ** 2})
    with pytest.raises(NoiseError):
        device_noise.source_densities(rising, ["n10"], "n1")


# ==============================================================================
# Detector
# ==============================================================================

def test_detector_timing_of_known_noise():
    sigma, flicker = device_noise.detector_timing(4e-11, 1e-16, 1e11, 10e-12)
    assert sigma == pytest.approx(math.sqrt(1e-16 / 20e-12) / 2e11, rel=1e-9)
    assert flicker == pytest.approx(4e-11 / 4e22, rel=1e-9)
    with pytest.raises(NoiseError):
        device_noise.detector_timing(0.0, 1e-16, 0.0, 10e-12)


def edge_table(fall):
    """Balanced decision: ref crosses mid-rail at 50 ps, outb falls linearly over `fall` from 50 ps."""
    time = np.linspace(0, 200e-12, 2001)

    def ramp(start, length=20e-12):
        return np.clip((time - start) / length, 0, 1)

    ref = 0.7 * ramp(40e-12)
    div = 0.7 * ramp(45e-12)
    outb = 0.7 * (1 - ramp(50e-12, fall))
    return np.column_stack([time, ref, div, 0.7 - div, np.full_like(time, 0.7), outb])


def test_edge_figures_of_a_known_decision():
    slope, window = device_noise.edge_figures(edge_table(20e-12), 0.7)
    assert slope == pytest.approx(0.7 / 20e-12, rel=1e-6)
    # outb reaches 0.65 vdd after 0.35 of its fall
    assert window == pytest.approx(0.35 * 20e-12, rel=1e-3)


def test_edge_figures_without_a_decision_fail():
    table = edge_table(20e-12)
    table[:, 5] = 0.7
    with pytest.raises(NoiseError):
        device_noise.edge_figures(table, 0.7)


def test_control_lines_are_not_counted_as_devices():
    text = "* deck\nN1 a b 0 0 nmos_rvt nfin=1 l=21n\n.control\nnoise v(a) iprobe dec 1 1e3 1e9 1\n.endc\n.end\n"
    kept = device_noise.circuit(text)
    assert "N1 a b" in kept and "noise v(a)" not in kept
