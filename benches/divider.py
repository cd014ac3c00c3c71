#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/divider.py    divider and retimer counts, duty, restart and power
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bbpll import dco, divider, picks, spice, waveform

SWEEP_GHZ     = 6.5
EDGE          = 20e-12
HOLD          = 0.25e-9
FIRST_HOLD    = 0.35e-9
TOP_N         = (13, 26)
SWEEP_N       = range(13, 27)
PERIODS       = 3
SWEEP_PERIODS = 2
TOP_POINTS    = 50
# The duty sweep at 20 time steps a clock cycle read a duty error 0.016% above
# the one at 25 at tt (12.141 against 12.125%) and took a fifth less CPU.
SWEEP_POINTS  = 20


def programming(modulus):
    """Levels of p3..p0 and ext for a modulus of 8 to 31."""
    if not 8 <= modulus <= 31:
        raise ValueError(f"modulus {modulus} outside 8 to 31")
    if modulus >= 16:
        return [(modulus - 16) >> bit & 1 for bit in (3, 2, 1, 0)], 0
    return [0] + [(modulus - 8) >> bit & 1 for bit in (2, 1, 0)], 1


# ==============================================================================
# Deck
# ==============================================================================

def fet(name, drain, gate, source, kind, nfin):
    """A bench FinFET with its junction areas, bulk on the driver rails."""
    bulk = "vss" if kind == "n" else "vdrv"
    model = "nmos_rvt" if kind == "n" else "pmos_rvt"
    return (f"{name} {drain} {gate} {source} {bulk} {model} nfin={nfin} l=21n "
            f"asej={1.08e-15 * nfin:.3e} adej={1.08e-15 * nfin:.3e} psej={80e-9 * nfin:.3e} pdej={80e-9 * nfin:.3e}")


def inverter(name, output, node, nfin):
    return "\n".join([fet(f"{name}n", output, node, "vss", "n", nfin), fet(f"{name}p", output, node, "vdrv", "p", nfin)])

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def deck(cfg, frequency, segments, stop, table, points=50):
    """segments: (assert time, release time, modulus). Programming changes while
    restart is high, and restart falls with a 20 ps edge like a reference edge."""
    vdd = cfg["vdd"]
    period = 1 / frequency
    restart = [(0, vdd)]
    levels = {name: [] for name in ("p3", "p2", "p1", "p0", "ext")}
    for assert_time, release, modulus in segments:
        bits, ext = programming(modulus)
        if assert_time > 0:
            restart += [(assert_time, 0), (assert_time + EDGE, vdd)]
        restart += [(release, vdd), (release + EDGE, 0)]
        for name, bit in zip(("p3", "p2", "p1", "p0", "ext"), bits + [ext]):
            start = assert_time + 2 * EDGE
            value = vdd if bit else 0
            if not levels[name]:
                levels[name] = [(0, value)]
            elif levels[name][-1][1] != value:
                levels[name] += [(start, levels[name][-1][1]), (start + EDGE, value)]
    sources = "\n".join(f"v{name} {name}_src 0 {pwl(points)}\nr{name} {name}_src {name} {{1k*rscale}}"
                        for name, points in levels.items())
    step = period / points
    return f"""* divider and retimer driven by a DCO-like clock
{spice.header(cfg)}.include {spice.netlist()}
.include {spice.ROOT / 'spice/divider.sp'}
* KLU takes about a fifth less CPU than Sparse 1.3 on this deck, with the same edges
.option method=trap klu
.save v(ck) v(out) v(q) v(qb) v(xret.ckb) i(vddd)

* supplies: divider and retimer on vddd, clock driver and loads on vdrv
vddd vddd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vss  vss  0 0

* clock: sine through two inverters, rising at a quarter period
* A sine has no breakpoints, which saves about a fifth of the Newton iterations
* of a pulse source at the same maximum step.
vck cks 0 SIN({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 -90)
{inverter("N1", "ckm", "cks", 4)}
{inverter("N2", "ck", "ckm", 8)}

* programming and restart
{sources}
vrestart restart_src 0 {pwl(restart)}
rrestart restart_src restart {{50*rscale}}

* divider and retimer
xdiv vddd vss ck p3 p2 p1 p0 ext restart out divider
xret vddd vss ck out q qb retimer

* detector and monitor input replicas
{inverter("N3", "qload", "q", 2)}
{inverter("N4", "mload", "q", 1)}
{inverter("N5", "qbload", "qb", 2)}
cw1 q   0 {{0.15f*wire*cscale}}
cw2 qb  0 {{0.15f*wire*cscale}}
cw3 ck  0 {{0.15f*wire*cscale}}
cw4 ckm 0 {{0.15f*wire*cscale}}
cw5 qload  0 {{0.15f*wire*cscale}}
cw6 mload  0 {{0.15f*wire*cscale}}
cw7 qbload 0 {{0.15f*wire*cscale}}

.tran {step:.4e} {stop + 1e-12:.6e} 0 {step:.4e} uic
.meas tran t_end find time at={stop:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} v(ck) v(out) v(q) v(qb) v(xret.ckb) i(vddd)
.endc
.end
"""


def simulate(cfg, folder, name, frequency, segments, stop, points=50):
    table = Path(folder) / f"{name}.txt"
    if table.exists():
        table.unlink()
    text = deck(cfg, frequency, segments, stop, table, points)
    picks.check_passives(text)
    result = spice.run(text, folder, name, tstop=stop, minutes=15)
    data = divider.read_table(table)
    level = cfg["vdd"] / 2
    edges = {
        "ck_rise":   waveform.crossings(data["time"], data["v(ck)"], level, "rise"),
        "ck_fall":   waveform.crossings(data["time"], data["v(ck)"], level, "fall"),
        "out":       waveform.crossings(data["time"], data["v(out)"], level, "both"),
        "q_rise":    waveform.crossings(data["time"], data["v(q)"], level, "rise"),
        "q_fall":    waveform.crossings(data["time"], data["v(q)"], level, "fall"),
        "qb_rise":   waveform.crossings(data["time"], data["v(qb)"], level, "rise"),
        "qb_fall":   waveform.crossings(data["time"], data["v(qb)"], level, "fall"),
        "sample":    waveform.crossings(data["time"], data["v(xret.ckb)"], level, "rise"),
    }
    return result, data, edges, spice.device_count(text)


def restart_segments(period, moduli, periods):
    """(assert, release, modulus) of each restart, each release half a clock
    period after a clock edge, and the run's end. Each modulus runs its
    periods plus one, with four clock periods to spare."""
    segments = []
    start = 0.0
    for modulus in moduli:
        release = (np.ceil((start + (FIRST_HOLD if not segments else HOLD)) / period) + 0.5) * period
        segments.append((start, release, modulus))
        start = release + (modulus * (periods + 1) + 4) * period
    return segments, start


def segment_run(cfg, folder, name, frequency, moduli, periods, points):
    """One transient over the restarts of restart_segments, with its CPU printed."""
    segments, stop = restart_segments(1 / frequency, moduli, periods)
    result, data, edges, count = simulate(cfg, folder, name, frequency, segments, stop, points=points)
    print(f"# transient {name}: cpu {result['cpu_s']:.1f} s, sim {stop * 1e9:.2f} ns, {points} points a cycle")
    return segments, stop, data, edges, result["cpu_s"], count


def window(times, start, stop):
    return times[(times > start) & (times < stop)]


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Divider and retimer bench.")
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold (default SIGNOFF_CORNER or tt)")
    args = parser.parse_args()
    cfg = spice.corner(args.corner)
    folder = spice.run_folder("divider", cfg["name"])
    started = time.time()
    cpu = 0.0
    simulated = 0.0
    devices = 0
    figures = {}

    # drive from the transistor DCO's top band at this corner
    top, top_cpu, top_sim = divider.top_band_drive(cfg, folder, spice.netlist())
    cpu += top_cpu
    simulated += top_sim
    print(f"# transient dco_b31_f255: cpu {top_cpu:.1f} s, sim {top_sim * 1e9:.2f} ns")

    # top band, N = 13 and 26 in one run
    segments, stop, data, edges, run_cpu, count = segment_run(cfg, folder, "top", top, TOP_N, PERIODS, TOP_POINTS)
    cpu += run_cpu
    simulated += stop
    devices = max(devices, count)
    clock_period = float(np.mean(np.diff(edges["ck_rise"])))
    errors = []
    delays = []
    margins = []
    skews = []
    for (_, release, modulus), (next_assert, _, _) in zip(segments, segments[1:] + [(stop, 0, 0)]):
        rises = window(edges["q_rise"], release, next_assert)
        errors.append(divider.count_errors(edges["ck_rise"], rises, modulus, PERIODS))
        delays.append(divider.restart_delay(release + EDGE / 2, rises, modulus, clock_period))
        margins.append(divider.sampling_margin(window(edges["out"], release, next_assert), edges["sample"],
                                               clock_period))
        settled = rises[0] - clock_period
        for true_edges, complement in (("q_rise", "qb_fall"), ("q_fall", "qb_rise")):
            running = window(edges[true_edges], settled, next_assert)
            skews.append(divider.crossing_skew(running, edges[complement], clock_period / 4))
    figures["count_errors"] = picks.total(errors, "top-band count errors")
    figures["restart_delay_ps"] = delays[-1] * 1e12
    figures["restart_delay_spread_ps"] = picks.spread(delays, "restart delays") * 1e12
    figures["top_ghz"] = top / 1e9

    # duty over N = 13 to 26 at 6.5 GHz, both periods after each restart
    # The range extension alternates two high times, so two periods hold
    # every pattern. The top-band run keeps three periods at N = 13 and 26.
    # Releases sit on one clock phase, so every modulus sees the same restart
    # delay and a wrong first count shows as a delay step of whole periods.
    # The sweep runs at 25 points a cycle because it checks whole-period counts
    # and duty, not frequency. At 18 points a cycle it stopped with a time step
    # too small at ff_cold and ff_cold_rc_high, with the sine clock as with a
    # pulse, each time about three clock periods after a restart release.
    frequency = SWEEP_GHZ * 1e9
    segments, stop, data, edges, run_cpu, count = segment_run(cfg, folder, "sweep", frequency, SWEEP_N,
                                                              SWEEP_PERIODS, SWEEP_POINTS)
    cpu += run_cpu
    simulated += stop
    devices = max(devices, count)
    clock_period = float(np.mean(np.diff(edges["ck_rise"])))
    duties = {}
    first_delay = None
    for (_, release, modulus), (next_assert, _, _) in zip(segments, segments[1:] + [(stop, 0, 0)]):
        rises = window(edges["q_rise"], release, next_assert)
        falls = window(edges["q_fall"], release, next_assert)
        delay = divider.restart_delay(release, rises, modulus, clock_period)
        first_delay = delay if first_delay is None else first_delay
        if abs(delay - first_delay) > clock_period / 4:
            raise divider.DividerMeasureError(f"N = {modulus}: first count after restart is off by "
                                              f"{(delay - first_delay) / clock_period:.2f} periods")
        counts = waveform.edges_between(edges["ck_rise"], rises[:SWEEP_PERIODS + 1])
        if counts.size < SWEEP_PERIODS or np.any(counts != modulus):
            raise divider.DividerMeasureError(f"N = {modulus}: sweep periods hold {list(counts)} clock edges")
        duties[modulus] = divider.period_duties(rises, falls, SWEEP_PERIODS)
        figures[f"duty_n{modulus}_pct"] = max(duties[modulus], key=lambda duty: abs(duty - 0.5)) * 100
        margins.append(divider.sampling_margin(window(edges["out"], release, next_assert), edges["sample"],
                                               clock_period))
        if modulus == 26:
            inside = (data["time"] > release + 2 * clock_period) & (data["time"] < rises[0])
            charge = np.trapezoid(data["i(vddd)"][inside], data["time"][inside])
            figures["power_mw"] = abs(charge) / (rises[0] - release - 2 * clock_period) * cfg["vdd"] * 1e3
    error, worst_modulus, worst_period = divider.duty_error(duties, SWEEP_PERIODS)
    figures["duty_error_pct"] = error * 100
    figures["duty_error_n"] = worst_modulus
    figures["duty_error_period"] = worst_period
    figures["duty_spread_pct"] = picks.largest([picks.spread(values, f"duties of N = {modulus}")
                                                for modulus, values in duties.items()], "duty spreads") * 100
    figures["duty_periods"] = sum(len(values) for values in duties.values())
    figures["retimer_margin_pct"] = picks.smallest(margins, "retimer margins") * 100
    figures["retimer_skew_ps"] = picks.largest(skews, "retimer skews") * 1e12

    figures["devices"] = devices
    figures["sim_ns"] = simulated * 1e9
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# schematic (transistors), corner {cfg['name']}, wall {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, divider.DividerMeasureError, dco.DcoError, picks.PickError,
            ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
