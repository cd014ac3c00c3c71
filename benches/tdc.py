#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/tdc.py    vernier TDC transfer, LSB and ring periods
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import picks, spice, tdc
from bbpll.waveform import WaveformError, crossings

ROOT       = Path(__file__).resolve().parent.parent
EDGE       = 20e-12                      # source ramps into the driver inverters
T_RESET    = 0.5e-9                      # reset released
T_START    = 1.0e-9                      # start source edge
INTERVALS  = (20e-12, 40e-12, 60e-12)    # stop source edge after the start source edge
LAPS_PS    = 270                         # ring B time per ps of interval, worst crossing is 261
OFFSET     = 12e-12                      # arbiter decides with ring B up to 10 ps ahead at ss_hot
TAIL       = 1.5e-9                      # first lap, settling and margin
SETTLE     = 0.5e-9                      # code must be stable this long before the run ends
GUARD      = 0.2e-9                      # from done to the start of the settled span
RINGS      = 5e-9                        # least run after the start edge, to time the rings
MAX_STEP   = 2.5e-12                     # longest time step, see below
CODE_NAMES = [f"c{k}" for k in range(tdc.CODE_BITS - 1, -1, -1)]


# ==============================================================================
# Deck
# ==============================================================================

def driver(name, source, out):
    """Inverter like a logic output stage, between a 20 ps source and the TDC."""
    return (f"N{name}n {out} {source} 0      0      nmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"N{name}p {out} {source} vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"C{name}w {out} 0 {{0.15f*wire*cscale}}\n")


def counter_nodeset(vdd):
    """The lap counter's latches and its clock chain from bit to bit gave the
    monitor bench a singular operating point at ff_cold for some seeds."""
    levels = {"m": 0.0, "mb": vdd, "mk": 0.0, "s": vdd, "sk": vdd}
    nodes = ["v(xtdc.xcounter.ckb)=0"] + [f"v(xtdc.xcounter.{name}{bit})={level:g}" for bit in range(7)
                                          for name, level in levels.items()]
    return ".nodeset " + " ".join(nodes)


def trim_lines(prefix, value):
    lines = []
    for bit, level in zip(range(tdc.TRIM_BITS - 1, -1, -1), tdc.trim_bits(value)):
        supply = "vdrive" if level else "0"
        lines.append(f"R{prefix}{bit} {supply} {prefix}{bit} {{1k*rscale}}\n")
    return "".join(lines)


def length(interval):
    """Longest run of one conversion, enough for the worst corner."""
    return float(np.ceil((T_START + (interval + OFFSET) * LAPS_PS + TAIL) / 0.1e-9) * 0.1e-9)


def pwl(points):
    return " ".join(f"{time:.4e} {level}" for time, level in points)


def sources(interval):
    """Start, stop and reset sources of one conversion, before the drivers invert them."""
    start = [(0.0, "{vdd}"), (T_START, "{vdd}"), (T_START + EDGE, "0")]
    stop = [(0.0, "{vdd}"), (T_START + interval, "{vdd}"), (T_START + interval + EDGE, "0")]
    reset = [(0.0, "0"), (T_RESET, "0"), (T_RESET + EDGE, "{vdd}")]
    return pwl(start), pwl(stop), pwl(reset)


def conversion_deck(cfg, trim_a, trim_b, interval, waves):
    """One conversion from reset, paused GUARD + SETTLE after done rises.

    Each conversion has its own deck, so the run ends soon after done
    instead of at the end of a window sized for the slowest corner. A
    converter whose done never rises runs to length(interval). Every run
    lasts RINGS past the start edge, so that a done that rises on the first
    laps still leaves the rings enough laps to be timed.
    """
    t_stop = length(interval)
    start, stop, reset = sources(interval)
    trims_a = " ".join(f"ta{k}" for k in range(tdc.TRIM_BITS - 1, -1, -1))
    trims_b = " ".join(f"tb{k}" for k in range(tdc.TRIM_BITS - 1, -1, -1))
    probes = " ".join(["v(start)", "v(stop)", "v(xtdc.ring_a)", "v(xtdc.ring_b)", "v(done)"]
                      + [f"v({name})" for name in CODE_NAMES])
    loads = "".join(f"Cload_{name} {name} 0 {{0.3f*cscale}}\n" for name in CODE_NAMES + ["done"])
    half = float(cfg["vdd"]) / 2
    return f"""* tdc conversion, trims {trim_a} and {trim_b}, source interval {interval * 1e12:.0f} ps
{spice.header(cfg)}.include {spice.netlist()}
.include {ROOT / 'spice/tdc.sp'}
* KLU: the default sparse solver loses the cold operating point on the
* counter's stack nodes, which sit at vdd minus a threshold in reset
.option method=trap klu
Vcell vdda 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* sources, inverted by the drivers
Vstart start_src 0 pwl {start}
Vstop  stop_src  0 pwl {stop}
Vrst   rst_src   0 pwl {reset}
{driver("start", "start_src", "start")}{driver("stop", "stop_src", "stop")}{driver("rst", "rst_src", "rst")}
* static trims
{trim_lines("ta", trim_a)}{trim_lines("tb", trim_b)}
* logic input loads
{loads}
Xtdc vdda 0 start stop rst {trims_a} {trims_b} done {" ".join(CODE_NAMES)} tdc

* reset state of the counter, a start for its operating point
{counter_nodeset(float(cfg["vdd"]))}
* The arbiter's decision moves with the time step. Against a 1 ps step, 4 ps
* moved two codes at ff_cold, and 2.5 ps none at any corner.
.tran 1p {t_stop:.4e} 0 {MAX_STEP:.2e}
.control
set wr_singlescale
set wr_vecnames
{pause_after_done(half)}
wrdata {waves} {probes}
quit
.endc
.end
""", t_stop


def pause_after_done(level):
    """Control lines that run the transient until GUARD + SETTLE after done
    first rises past level, looking from T_START on, but not before RINGS
    after T_START, or to its end."""
    least = T_START + RINGS
    return "\n".join([f"stop when time > {T_START:.4e}", "run", "delete all",
                       f"stop when v(done) > {level:g}", "resume",
                       "let done_seen = time[length(time) - 1]",
                       f"let run_end = done_seen + {GUARD + SETTLE:.4e}",
                       f"if run_end < {least:.4e}", f"let run_end = {least:.4e}", "end",
                       "delete all", "stop when time > $&run_end", "resume"])


# ==============================================================================
# Measures
# ==============================================================================

def read_waves(path):
    header = Path(path).read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise spice.SimulationError(f"{path}: {len(header)} names for {data.shape} values")
    return {name: data[:, k] for k, name in enumerate(header)}


def conversion(waves, vdd, t_stop):
    """Interval and code of one conversion; code None when done never rose."""
    level = vdd / 2
    end = float(waves["time"][-1])
    inside = waves["time"] >= T_RESET + EDGE
    time = waves["time"][inside]
    interval = tdc.first_interval(time, waves["v(start)"][inside], waves["v(stop)"][inside], level)
    done = waves["v(done)"][inside]
    if done[0] > level:
        raise WaveformError("done still high after reset")
    rises = crossings(time, done, level, "rise")
    if rises.size == 0:
        if end < 0.999 * t_stop:
            raise WaveformError(f"the run stopped at {end * 1e9:.2f} ns, short of {t_stop * 1e9:.2f} ns, "
                                f"without done")
        return interval, None
    if rises.size > 1 or crossings(time, done, level, "fall").size:
        raise WaveformError(f"done must rise once and stay high, rose at {rises}")
    if rises[0] > end - SETTLE:
        raise WaveformError(f"done rose at {rises[0] * 1e9:.2f} ns, too late to read the code")
    settled = time >= end - SETTLE
    for name in CODE_NAMES:
        if np.ptp(waves[f"v({name})"][inside][settled]) > 0.3 * vdd:
            raise WaveformError(f"{name} still moving after done")
    code = tdc.read_code([waves[f"v({name})"][inside][-1] for name in CODE_NAMES], vdd)
    return interval, code


def measure(runs, vdd):
    """LSB, offset and ring periods from (waves, run length) of each conversion, in INTERVALS order."""
    level = vdd / 2

    # ring periods in the longest conversion, where the rings run longest
    waves = runs[-1][0]
    running = waves["time"] >= T_START
    time = waves["time"][running]
    period_a = tdc.ring_period(time, waves["v(xtdc.ring_a)"][running], level)
    period_b = tdc.ring_period(time, waves["v(xtdc.ring_b)"][running], level)
    lsb_rings = tdc.vernier_lsb(period_a, period_b)

    results = [conversion(waves, vdd, t_stop) for waves, t_stop in runs]
    lsb, offset = tdc.conversions_transfer(results)
    return dict(lsb=lsb, offset=offset, results=results, finished=len(results),
                period_a=period_a, period_b=period_b, lsb_rings=lsb_rings)


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="vernier TDC transfer and LSB")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--trim-a", type=int, default=tdc.TRIM_A_DEFAULT)
    parser.add_argument("--trim-b", type=int, default=tdc.TRIM_B_DEFAULT)
    args = parser.parse_args()
    cfg = spice.corner(args.corner)
    folder = spice.run_folder("tdc", cfg["name"])
    cpu = simulated = 0.0

    try:
        runs = []
        for interval in INTERVALS:
            name = f"conversion_{interval * 1e12:.0f}"
            waves = folder / f"{name}.txt"
            waves.unlink(missing_ok=True)
            deck, t_stop = conversion_deck(cfg, args.trim_a, args.trim_b, interval, waves.name)
            picks.check_passives(deck)
            result = spice.run(deck, folder, name, minutes=10)
            runs.append((read_waves(waves), t_stop))
            cpu += result["cpu_s"]
            simulated += float(runs[-1][0]["time"][-1])
        figures = measure(runs, float(cfg["vdd"]))
    except (spice.SimulationError, WaveformError, tdc.TdcError, picks.PickError, OSError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1

    print(f"lsb_ps = {figures['lsb'] * 1e12:.3f}")
    print(f"lsb_rings_ps = {figures['lsb_rings'] * 1e12:.3f}")
    if figures["offset"] is not None:
        print(f"offset_ps = {figures['offset'] * 1e12:.2f}")
    print(f"period_a_ps = {figures['period_a'] * 1e12:.2f}")
    print(f"period_b_ps = {figures['period_b'] * 1e12:.2f}")
    for nominal, (interval, code) in zip(INTERVALS, figures["results"]):
        print(f"interval_{nominal * 1e12:.0f}_ps = {interval * 1e12:.2f}")
        print(f"code_{nominal * 1e12:.0f} = {code}")
    print(f"conversions_done = {figures['finished']}")
    print(f"devices = {spice.device_count(deck)}")
    print(f"sim_ns = {simulated * 1e9:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
