# ------------------------------------------------------------------------------
# bbpll/device_noise.py    device noise at frozen bias points
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import dco, isf, spice
from .waveform import crossings

# .noise sweep, one point a decade
SWEEP      = "dec 1 1e3 1e9"
FORCE_OHMS = 0.1

# A device whose noise reaches this share of its node's device total must fit
# flicker/f + white within FIT_TOLERANCE at every frequency of the sweep.
SIGNIFICANT   = 0.01
FIT_TOLERANCE = 0.25


class NoiseError(ValueError):
    pass


# ==============================================================================
# Netlist and raw files
# ==============================================================================

def devices(netlist_text, cell):
    """Transistors of one subcircuit as {name: polarity}, +1 for pfets and -1 for nfets."""
    found, inside = {}, False
    for raw in netlist_text.split("\n"):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "nm" and len(words) >= 6:
            model = words[5].lower()
            if "pmos" in model or "pfet" in model:
                found[head] = 1
            elif "nmos" in model or "nfet" in model:
                found[head] = -1
            else:
                raise NoiseError(f"device {words[0]} of {cell}: model {words[5]} is neither nmos nor pmos")
    if not found:
        raise NoiseError(f"no transistors found in subcircuit {cell}")
    return found


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII rawfile with real data, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise file {path}")
    lines = path.read_text().split("\n")
    try:
        variables = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ngspice ASCII rawfile") from None
    names = [lines[start + k].split()[1].lower() for k in range(variables)]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise NoiseError(f"{path}: unreadable value line {line!r}") from None
    if len(numbers) != variables * points or points < 2:
        raise NoiseError(f"{path}: expected {variables * points} values, found {len(numbers)}")
    table = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def fit_flicker_white(frequency, density):
    """Least-squares fit of density = flicker/f + white in relative error.

    Returns (flicker, white, worst relative error). Neither part is negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(frequency <= 0):
        raise NoiseError("need at least two positive frequencies with a density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density is negative or not finite")
    if np.all(density == 0):
        return 0.0, 0.0, 0.0
    scale = np.where(density > 0, density, density.max())
    design = np.column_stack([1 / (frequency * scale), 1 / scale])
    (flicker, white), *_ = np.linalg.lstsq(design, density / scale, rcond=None)
    if flicker < 0 or white < 0:
        candidates = []
        for column in (0, 1):
            single, *_ = np.linalg.lstsq(design[:, [column]], density / scale, rcond=None)
            value = max(float(single[0]), 0.0)
            pair = (value, 0.0) if column == 0 else (0.0, value)
            error = np.max(np.abs((pair[0] / frequency + pair[1]) / scale - density / scale))
            candidates.append((error, pair))
        flicker, white = min(candidates)[1]
    model = flicker / frequency + white
    worst = float(np.max(np.abs(model - density) / scale))
    return float(flicker), float(white), worst


def source_densities(vectors, names, node):
    """Flicker and white current densities of each device at one node.

    The .noise output is the node voltage across the forcing resistor, and
    the input a 1 A probe into the node, so onoise/inoise is the node's own
    impedance, which turns each device's voltage density into the current
    density it injects there. Returns {device: (flicker, white)} in A^2 and
    A^2/Hz.
    """
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise NoiseError(f"noise data of {node} has no vector {needed}")
    frequency = vectors["frequency"]
    if np.any(vectors["inoise_spectrum"] <= 0):
        raise NoiseError(f"noise data of {node}: input-referred density is not positive")
    impedance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    currents = {}
    for name in names:
        key = f"onoise_n.x1.{name}"
        if key not in vectors:
            raise NoiseError(f"noise data of {node} has no contribution of device {name}")
        currents[name] = (vectors[key] / impedance) ** 2
    total = sum(currents.values())
    result = {}
    for name, density in currents.items():
        flicker, white, worst = fit_flicker_white(frequency, density)
        if np.any(density > SIGNIFICANT * total) and worst > FIT_TOLERANCE:
            raise NoiseError(f"device {name} at {node}: flicker/f + white misfits its density by "
                             f"{worst * 100:.0f}%")
        result[name] = (flicker, white)
    return result


# ==============================================================================
# DCO at frozen bias points
# ==============================================================================

def _vector_name(device):
    return f"onoise_n.x1.{device}"


def _nodesets(vdd, band, fine, n1):
    """Starting guesses for the DCO's own nodes. Without them the first
    operating point at ff_cold failed in every stepping method."""
    guesses = {f"x1.vp{k}": vdd for k in range(3)}
    guesses.update({f"x1.vn{k}": 0.0 for k in range(3)})
    guesses.update({f"x1.bandb{k}": vdd * (1 - (band >> k & 1)) for k in range(5)})
    guesses.update({f"x1.fineb{k}": vdd * (1 - (fine >> k & 1)) for k in range(8)})
    guesses.update({f"x1.trackb{k}": vdd * (1 - (dco.TRACK_MID >> k & 1)) for k in range(4)})
    clock = 0.0 if n1 < vdd / 2 else vdd
    guesses.update({"x1.tap": vdd - clock, "ck_div": clock, "ck_out": clock})
    guesses.update({load: vdd - clock for load in ("ld1", "ld2", "lo1")})
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in guesses.items())


def dco_deck(values, band, fine, points, netlist, prefix="bias"):
    """.noise of the DCO at each bias point with the ring nodes forced.

    points is a list of (node, {ring node: volts}). The ring nodes are held
    through FORCE_OHMS, and the starved rails and code nodes find their own
    DC point. Each point writes PREFIX_K.raw with the node's device densities.
    Runs on the default sparse solver because KLU breaks .noise.
    """
    if not points:
        raise NoiseError("no bias points")
    names = list(devices(Path(netlist).read_text(), "dco"))
    first = points[0][1]
    lines = [f"* dco device noise at {len(points)} bias points", *isf.fixture(values, band, fine, netlist)]
    for node in isf.NODES:
        lines += [f"Vforce_{node} force_{node} 0 {first[node]:.6f}",
                  f"Rforce_{node} force_{node} x1.{node} {{{FORCE_OHMS}*rscale}}",
                  f"Iprobe_{node} 0 x1.{node} dc 0 ac 1"]
    saved = " ".join(["frequency", "onoise_spectrum", "inoise_spectrum"] + [_vector_name(name) for name in names])
    lines += [_nodesets(float(values["vdd"]), band, fine, first["n1"]), ".control", "set filetype=ascii"]
    for index, (node, levels) in enumerate(points):
        if node not in isf.NODES:
            raise NoiseError(f"bias point {index}: unknown node {node}")
        lines += [f"alter vforce_{name} {levels[name]:.6f}" for name in isf.NODES]
        lines += [f"noise v(x1.{node}) iprobe_{node} {SWEEP} 1",
                  f"setplot noise{2 * index + 1}",
                  f"write {prefix}_{index}.raw {saved}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def dco_sources(values, band, fine, points, netlist, folder, name="dco_bias"):
    """Run the bias-point deck and return the device densities of each point."""
    text, names = dco_deck(values, band, fine, points, netlist, prefix=name)
    for stale in Path(folder).glob(f"{name}_*.raw"):
        stale.unlink()
    result = spice.run(text, folder, name, minutes=10)
    sources = []
    for index, (node, _) in enumerate(points):
        vectors = read_raw_ascii(Path(folder) / f"{name}_{index}.raw")
        sources.append(source_densities(vectors, names, node))
    return sources, result["cpu_s"], spice.device_count(circuit(text))


def circuit(text):
    """Deck text without its .control block, whose noise lines would count as devices."""
    kept, inside = [], False
    for line in text.split("\n"):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside:
            kept.append(line)
    return "\n".join(kept)


# ==============================================================================
# Detector
# ==============================================================================

# evaluation phase of the StrongARM: outputs forced near the top of their
# discharge, where the input pair and cascodes are all in saturation
OUTPUT_LEVEL = 0.8

# the latch pfets start to regenerate once an output has fallen this far
REGENERATION_LEVEL = 0.65
DETECTOR_FIT_HIGH  = 1e8


def detector_fixture(values, netlist):
    """The bbpd with its bench load, ref high and both inputs at mid-rail."""
    return [spice.header(values), f".include {Path(netlist).resolve()}",
            "Vdda vdda 0 {vdd}",
            "Vref refsrc 0 {vdd}",
            "Rref refsrc ref {50*rscale}",
            "Cref ref 0 {0.15f*wire*cscale}",
            "Xpd vdda 0 ref div divb late bbpd",
            "Nln lateb late 0 0 nmos_rvt nfin=2 l=21n",
            "Nlp lateb late vdda vdda pmos_rvt nfin=2 l=21n",
            "Clate late 0 {1f*cscale}",
            "Clateb lateb 0 {0.15f*wire*cscale}"]


def detector_deck(values, netlist, prefix="detector"):
    """.noise of the detector's differential output, with div as the input."""
    names = list(devices(Path(netlist).read_text(), "bbpd"))
    level = OUTPUT_LEVEL * float(values["vdd"])
    saved = " ".join(["frequency", "onoise_spectrum", "inoise_spectrum"] + [f"onoise_n.xpd.{name}" for name in names])
    lines = ["* detector input-referred noise", *detector_fixture(values, netlist),
             "Vdiv div 0 dc {vdd/2} ac 1",
             "Vdivb divb 0 dc {vdd/2}",
             f"Vforce force 0 {level:.6f}",
             f"Rforce_a force xpd.outa {{{FORCE_OHMS}*rscale}}",
             f"Rforce_b force xpd.outb {{{FORCE_OHMS}*rscale}}",
             ".control", "set filetype=ascii",
             f"noise v(xpd.outa, xpd.outb) vdiv {SWEEP} 1",
             "setplot noise1",
             f"write {prefix}.raw {saved}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def detector_input(vectors, names, highest=DETECTOR_FIT_HIGH):
    """Input-referred density of the detector's own devices, fitted as flicker/f + white.

    The forcing resistors' noise is left out. Points above `highest` are not
    fitted, because there the input capacitance rolls off the gain while the
    StrongARM integrates over a far shorter window.
    """
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise NoiseError(f"detector noise data has no vector {needed}")
    if np.any(vectors["inoise_spectrum"] <= 0):
        raise NoiseError("detector noise data: input-referred density is not positive")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    total = np.zeros_like(gain)
    for name in names:
        key = f"onoise_n.xpd.{name}"
        if key not in vectors:
            raise NoiseError(f"detector noise data has no contribution of device {name}")
        total += vectors[key] ** 2
    keep = vectors["frequency"] <= highest
    flicker, white, worst = fit_flicker_white(vectors["frequency"][keep], total[keep] / gain[keep] ** 2)
    if worst > FIT_TOLERANCE:
        raise NoiseError(f"detector input noise misfits flicker/f + white by {worst * 100:.0f}%")
    return flicker, white


def edge_deck(values, netlist, data="detector_edge.txt"):
    """One balanced decision: ref rises while div rises and divb falls, both
    driven through inverters of nfin=2 from 20 ps ramps, as in the detector
    bench."""
    lines = [f"* detector edge rate and integration window",
             spice.header(values), f".include {Path(netlist).resolve()}",
             "Vdda vdda 0 {vdd}",
             "Vref refsrc 0 PWL(0 0 40p 0 60p {vdd})",
             "Rref refsrc ref {50*rscale}",
             "Cref ref 0 {0.15f*wire*cscale}",
             "Vdivs divsrc 0 PWL(0 {vdd} 40p {vdd} 60p 0)",
             "Vdivbs divbsrc 0 PWL(0 0 40p 0 60p {vdd})",
             "Ndn div divsrc 0 0 nmos_rvt nfin=2 l=21n",
             "Ndp div divsrc vdda vdda pmos_rvt nfin=2 l=21n",
             "Nbn divb divbsrc 0 0 nmos_rvt nfin=2 l=21n",
             "Nbp divb divbsrc vdda vdda pmos_rvt nfin=2 l=21n",
             "Cdiv div 0 {0.15f*wire*cscale}",
             "Cdivb divb 0 {0.15f*wire*cscale}",
             "Xpd vdda 0 ref div divb late bbpd",
             "Nln lateb late 0 0 nmos_rvt nfin=2 l=21n",
             "Nlp lateb late vdda vdda pmos_rvt nfin=2 l=21n",
             "Clate late 0 {1f*cscale}",
             "Clateb lateb 0 {0.15f*wire*cscale}",
             ".option method=trap",
             ".tran 0.1p 200p 0 0.1p",
             ".meas tran t_end find time at=199.9p",
             ".control", "set wr_singlescale", "run",
             f"wrdata {data} v(ref) v(div) v(divb) v(xpd.outa) v(xpd.outb)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_figures(table, vdd):
    """Slope of div at mid-rail (V/s) and the integration window (s).

    The window runs from the ref crossing at mid-rail until the first
    StrongARM output has fallen to REGENERATION_LEVEL of vdd.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 10:
        raise NoiseError("edge table must hold time, ref, div, divb, outa and outb")
    time, ref, div, _, outa, outb = table.T
    half = vdd / 2
    ref_cross = crossings(time, ref, half, "rise")
    div_rise = crossings(time, div, half, "rise")
    first = np.minimum(outa, outb)
    regenerate = crossings(time, first, REGENERATION_LEVEL * vdd, "fall")
    if ref_cross.size != 1 or div_rise.size != 1 or regenerate.size < 1:
        raise NoiseError("the balanced decision shows no single ref edge, div edge or output fall")
    at = int(np.searchsorted(time, div_rise[0]))
    span = slice(max(at - 3, 0), min(at + 3, time.size))
    slope = abs(float(np.polyfit(time[span], div[span], 1)[0]))
    window = float(regenerate[0] - ref_cross[0])
    if not (slope > 0 and window > 0):
        raise NoiseError("div slope or integration window not positive")
    return slope, window


def detector_timing(input_flicker, input_white, slope, window):
    """Timing noise of the detector from its input-referred voltage density.

    The StrongARM integrates its input pair's current over the window, so
    the white part is sampled with a noise bandwidth of 1/(2 window). div and
    divb move in opposite senses, so a volt at div is reached in 1/(2 slope).
    Returns (rms of the white part per decision in s, flicker coefficient in s^2).
    """
    if not (slope > 0 and window > 0 and input_flicker >= 0 and input_white >= 0):
        raise NoiseError("detector noise inputs must be positive")
    sigma = math.sqrt(input_white / (2 * window)) / (2 * slope)
    return sigma, input_flicker / (2 * slope) ** 2

