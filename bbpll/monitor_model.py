# ------------------------------------------------------------------------------
# bbpll/monitor_model.py    behavioural monitor fitted on transistor runs
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import spice
from .waveform import WaveformError, crossings

ROOT = Path(__file__).resolve().parent.parent

TRIM_BITS  = 6
CODE_BITS  = 7
TRIM_A_USE = 35          # logic reset trims
TRIM_B_USE = 32
TRIM_SPAN  = 24          # second pair of trims, this far from the first

EDGE       = 20e-12
T_ARM      = 0.1e-9
T_EDGE     = 0.3e-9
MAX_STEP   = 1e-12
PERIOD_TT  = 420e-12     # ring period guess at tt, scaled by the process letter
SLOWDOWN   = {"tt": 1.0, "ss": 1.45, "ff": 1 / 1.39}
SKIP_LAPS  = 2           # the first laps after the trigger run long
MIN_EDGES  = 5

PARAMETERS = ("period_a0", "step_a", "trigger_a", "period_b0", "step_b", "trigger_b",
              "offset_div", "offset_cal")
WAVES = ["v(ref)", "v(div)", "v(xcal.start)", "v(xcal.stop)", "v(xcal.xtdc.ring_a)", "v(xcal.xtdc.ring_b)",
         "v(xrun.start)", "v(xrun.stop)", "v(xrun.xtdc.ring_a)", "v(xrun.xtdc.ring_b)"]


class MonitorFitError(ValueError):
    pass


# ==============================================================================
# Ring timing
# ==============================================================================

def ring_timing(time, trig, out, level, skip=SKIP_LAPS):
    """Period and first-edge delay of a triggered ring.

    The period is the slope of a line through the rising edges of out after
    the first skip laps. The first-edge delay is that line taken back to the
    first edge, less the trigger's rising edge, so the long first laps do not
    enter the later edges the vernier compares.
    """
    starts = crossings(time, trig, level, "rise")
    if starts.size != 1:
        raise WaveformError(f"trigger must rise once, rose {starts.size} times")
    edges = crossings(time, out, level, "rise")
    edges = edges[edges > starts[0]]
    if edges.size < MIN_EDGES:
        raise WaveformError(f"ring gave {edges.size} rising edges, needs {MIN_EDGES}")
    index = np.arange(edges.size)[skip:]
    period, intercept = np.polyfit(index, edges[skip:], 1)
    if not period > 0:
        raise WaveformError("ring edges do not advance")
    return dict(period=float(period), first=float(intercept - starts[0]),
                first_lap=float(edges[0] - starts[0]), laps=int(edges.size))


def first_interval(time, start, stop, level):
    """First rising edge of stop less the first rising edge of start."""
    rise_start = crossings(time, start, level, "rise")
    rise_stop = crossings(time, stop, level, "rise")
    if rise_start.size == 0 or rise_stop.size == 0:
        raise WaveformError("start or stop never rises")
    return float(rise_stop[0] - rise_start[0])


# ==============================================================================
# Model parameters
# ==============================================================================

def fit_parameters(ring_a, ring_b, trims, offset_div, offset_cal):
    """Subcircuit parameters from ring timings at two trim pairs and the offsets.

    ring_a and ring_b hold one ring_timing result for each of the two trim
    pairs in trims, ((trim_a, trim_b), (trim_a2, trim_b2)).
    """
    (trim_a, trim_b), (trim_a2, trim_b2) = trims
    for value in (trim_a, trim_b, trim_a2, trim_b2):
        check_trim(value)
    if trim_a == trim_a2 or trim_b == trim_b2:
        raise MonitorFitError("the two trim pairs must differ in both rings")
    values = [ring_a[0]["period"], ring_a[1]["period"], ring_b[0]["period"], ring_b[1]["period"],
              offset_div, offset_cal]
    if not all(math.isfinite(value) for value in values) or min(values[:4]) <= 0:
        raise MonitorFitError(f"ring periods must be positive and offsets finite, got {values}")

    step_a = (ring_a[1]["period"] - ring_a[0]["period"]) / (trim_a2 - trim_a)
    step_b = (ring_b[1]["period"] - ring_b[0]["period"]) / (trim_b2 - trim_b)
    if step_a <= 0 or step_b <= 0:
        raise MonitorFitError(f"a ring does not slow with its trim code: {step_a:.3e}, {step_b:.3e} s a code")
    return dict(
        period_a0=ring_a[0]["period"] - step_a * trim_a, step_a=step_a,
        trigger_a=ring_a[0]["first"] - ring_a[0]["period"] / 2,
        period_b0=ring_b[0]["period"] - step_b * trim_b, step_b=step_b,
        trigger_b=ring_b[0]["first"] - ring_b[0]["period"] / 2,
        offset_div=float(offset_div), offset_cal=float(offset_cal))


def check_trim(value):
    if int(value) != value or not 0 <= value < 2 ** TRIM_BITS:
        raise MonitorFitError(f"trim {value} outside 0 to {2 ** TRIM_BITS - 1}")


def periods(params, trim_a, trim_b):
    """Ring A and ring B periods of the model at the given trims."""
    check_trim(trim_a)
    check_trim(trim_b)
    return (params["period_a0"] + params["step_a"] * trim_a,
            params["period_b0"] + params["step_b"] * trim_b)


def laps(params, interval, trim_a, trim_b):
    """Laps of ring B that the model counts for a START-to-STOP interval.

    Ring B catches ring A at the first lap k where its edge is no later than
    ring A's, so k = ceil(d / (TA - TB)) with d the lag of ring B's first edge.
    None means the rings never meet (ring A not slower than ring B).
    """
    period_a, period_b = periods(params, trim_a, trim_b)
    lag = interval + params["trigger_b"] + period_b / 2 - params["trigger_a"] - period_a / 2
    lsb = period_a - period_b
    if lag <= 0:
        return 0
    if lsb <= 0:
        return None
    return math.ceil(lag / lsb)


def instance_parameters(params):
    """Parameter text for an instance of monitor_model or monitor_model_core."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MonitorFitError(f"monitor parameters missing: {missing}")
    for name in PARAMETERS:
        if not math.isfinite(params[name]):
            raise MonitorFitError(f"{name} is not finite")
    for name in ("trigger_a", "trigger_b"):
        if params[name] < 2e-12:
            raise MonitorFitError(f"{name} = {params[name] * 1e12:.2f} ps is below the 2 ps the gates need")
    for name in ("offset_div", "offset_cal"):
        if params[name] < 3e-12:
            raise MonitorFitError(f"{name} = {params[name] * 1e12:.2f} ps is below the 3 ps the gates need")
    return " ".join(f"{name}={params[name]:.6e}" for name in PARAMETERS)


def ring_a_fast(params, margin=1e-12):
    """A copy in which ring A is faster than ring B at every pair of trims."""
    changed = dict(params)
    slowest_a = params["period_a0"] + params["step_a"] * (2 ** TRIM_BITS - 1)
    changed["period_a0"] = params["period_a0"] - (slowest_a - params["period_b0"]) - margin
    return changed


def offset_short(params):
    """A copy whose STOP follows START by the least the gates allow (3 ps)."""
    return dict(params, offset_div=3e-12, offset_cal=3e-12)


# ==============================================================================
# Transistor runs
# ==============================================================================

def _driver(name, source, out):
    junction = "asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9"
    return (f"N{name}n {out} {source} 0      0      nmos_rvt nfin=2 l=21n {junction}\n"
            f"N{name}p {out} {source} vdrive vdrive pmos_rvt nfin=2 l=21n {junction}\n"
            f"C{name}w {out} 0 {{0.15f*wire*cscale}}\n")


def _static(name, level):
    supply = "vdrive" if level else "0"
    return f"R{name} {supply} {name} {{1k*rscale}}\n"


def _trims(prefix, value):
    check_trim(value)
    return "".join(_static(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(TRIM_BITS - 1, -1, -1))


def deck(corner, trims, tstop, waves="monitor_fit.txt"):
    """Two transistor monitors on one reference and div edge.

    xcal runs in calibration at the first trim pair, xrun measures div at the
    second. Both are armed before the edge and left running for a few laps.
    """
    (trim_a, trim_b), (trim_a2, trim_b2) = trims
    codes = " ".join(f"c{k}" for k in range(CODE_BITS - 1, -1, -1))
    probes = " ".join(WAVES)

    def monitor(name, cal, trim_pair):
        ta = " ".join(f"{name}_ta{k}" for k in range(TRIM_BITS - 1, -1, -1))
        tb = " ".join(f"{name}_tb{k}" for k in range(TRIM_BITS - 1, -1, -1))
        outs = " ".join(f"{name}_{pin}" for pin in ["done"] + codes.split())
        loads = "".join(f"C{name}_{pin} {name}_{pin} 0 {{0.3f*cscale}}\n" for pin in ["done"] + codes.split())
        return (f"X{name} vdda 0 ref div arm {name}_cal {ta} {tb} {outs} monitor\n"
                + _static(f"{name}_cal", cal) + _trims(f"{name}_ta", trim_pair[0])
                + _trims(f"{name}_tb", trim_pair[1]) + loads)

    def rise(at):
        return f"0 0 {at:.4e} 0 {at + EDGE:.4e} {{vdd}}"

    def fall(at):
        return f"0 {{vdd}} {at:.4e} {{vdd}} {at + EDGE:.4e} 0"

    return f"""* monitor fit: rings at trims {trim_a}/{trim_b} and {trim_a2}/{trim_b2}, front end offsets
{spice.header(corner)}.include {spice.netlist()}
.include {ROOT / 'spice/tdc.sp'}
.include {ROOT / 'spice/monitor.sp'}
* KLU: the default solver loses the cold operating point on the counter stacks
.option method=trap klu
Vcell  vdda   0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* reference through 50 ohm, div and arm from inverter drivers
Vref ref_src 0 pwl({rise(T_EDGE)})
Rref ref_src ref {{50*rscale}}
Cref ref 0 {{0.15f*wire*cscale}}
Vdiv div_src 0 pwl({fall(T_EDGE)})
Varm arm_src 0 pwl({fall(T_ARM)})
{_driver("div", "div_src", "div")}{_driver("arm", "arm_src", "arm")}
* monitors
{monitor("cal", 1, (trim_a, trim_b))}{monitor("run", 0, (trim_a2, trim_b2))}
.tran {MAX_STEP:.3e} {tstop:.4e}
.meas tran t_end find time at={0.9995 * tstop:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} {probes}
.endc
.end
"""


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MonitorFitError(f"no waveform file {path}")
    header = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise MonitorFitError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    return {name: data[:, k] for k, name in enumerate(header)}


def measure(waves, vdd, trims):
    """Model parameters and the raw timings from the fit run's waveforms."""
    level = vdd / 2
    for name in ["time"] + WAVES:
        if name not in waves:
            raise MonitorFitError(f"vector {name} missing from the fit run")
    time = waves["time"]

    def timing(prefix, ring, trig):
        return ring_timing(time, waves[f"v({prefix}.{trig})"], waves[f"v({prefix}.xtdc.ring_{ring})"], level)

    ring_a = [timing("xcal", "a", "start"), timing("xrun", "a", "start")]
    ring_b = [timing("xcal", "b", "stop"), timing("xrun", "b", "stop")]
    offset_cal = first_interval(time, waves["v(xcal.start)"], waves["v(xcal.stop)"], level)
    skew = first_interval(time, waves["v(ref)"], waves["v(div)"], level)
    offset_div = first_interval(time, waves["v(xrun.start)"], waves["v(xrun.stop)"], level) - skew
    params = fit_parameters(ring_a, ring_b, trims, offset_div, offset_cal)
    return params, dict(ring_a=ring_a, ring_b=ring_b, skew=skew)


def fit(corner, folder, trim_a=TRIM_A_USE, trim_b=TRIM_B_USE, span=TRIM_SPAN, minutes=5):
    """Fit the behavioural monitor on one short transistor run at the corner.

    Returns the subcircuit parameters with the raw timings, the trims, and the
    run's device count, simulated time and CPU.
    """
    trim_a2 = trim_a - span if trim_a - span >= 0 else trim_a + span
    trim_b2 = trim_b + span if trim_b + span < 2 ** TRIM_BITS else trim_b - span
    trims = ((trim_a, trim_b), (trim_a2, trim_b2))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "monitor_fit.txt"
    waves.unlink(missing_ok=True)
    tstop = run_length(corner)
    text = deck(corner, trims, tstop, waves.name)
    result = spice.run(text, folder, "monitor_fit", tstop=tstop, minutes=minutes)
    params, raw = measure(read_waves(waves), float(corner["vdd"]), trims)
    return dict(params=params, raw=raw, trims=trims, devices=spice.device_count(text),
                sim_ns=tstop * 1e9, cpu_s=result["cpu_s"])


def run_length(corner):
    """Stop time that leaves ring B seven laps at the corner's guessed period."""
    process = str(corner.get("process", "tt")).lower()[:2]
    if process not in SLOWDOWN:
        raise MonitorFitError(f"no ring period guess for process {process}")
    return T_EDGE + 1.2 * 6 * PERIOD_TT * SLOWDOWN[process]
