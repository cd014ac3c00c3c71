#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/monitor.py    monitor INL over mismatch seeds
# ------------------------------------------------------------------------------
import argparse
import json
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import mismatch, monitor_model, picks, spice  # noqa: E402
from bbpll import monitor_bench as mb  # noqa: E402
from bbpll import monitor_seeds as seeds_report  # noqa: E402
from bbpll.waveform import WaveformError, crossings  # noqa: E402

ROOT       = Path(__file__).resolve().parent.parent
SEEDS      = (1, 2, 3)
SKEWS      = np.linspace(-60e-12, 60e-12, 13)
EDGE       = 20e-12
MAX_STEP   = 2.5e-12
LONG_STEP  = 4e-12       # lap edges move under 0.05 ps against 2.5 ps
FRONT_STEP = 2e-12
HOLD_STEP  = 10e-12      # 25 ps stopped on a step too small at ff_cold
RANGE_PS   = 60e-12
CELLS      = ["mon_front", "tdc_arbiter", "lap_counter", "tdc_nor", "monitor_inv"]
RING_COPIES = {"tdc_ring_a": "tdc_ring", "tdc_ring_b": "tdc_ring"}
RTL        = [ROOT / "logic/rtl/bbpll_sync.sv", ROOT / "logic/rtl/bbpll_monitor_ctrl.sv",
              ROOT / "logic/tb/monitor_trim_tb.sv"]
PASSES     = 4
PILOT_LAPS = 12          # laps of the short conversion that first sets the model's threshold

# ring B period guess by process letter, the slowest trim included
PERIOD     = {"tt": 0.46e-9, "ss": 0.66e-9, "ff": 0.40e-9}

# hold run clock, under the fastest lap of ring B (trim 0, about 312 ps at
# ff_cold) so that the counter is also shown to count at that rate
HOLD_LAP   = {"tt": 0.36e-9, "ss": 0.50e-9, "ff": 0.27e-9}

# The logic reads the code on the third ref edge after done (two-flop
# synchroniser, then the state machine), so at most 12 ns after done.
READ_NS    = 12.0
HOLD_NS    = 50.0
HOLD_LEAST = 3.0         # hold over read time that the counter must reach
HOLD_CODES = (85, 42)    # every bit at 1 and at 0 between the two


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Netlists
# ==============================================================================

def seed_netlists(folder, seed):
    """Cell netlist with this seed's draws, rings A and B as separate copies."""
    cells = spice.netlist().read_text()
    text, draws = mismatch.apply(cells, CELLS, seed, copies=RING_COPIES)
    cells_path = folder / "cells_seed.spice"
    cells_path.write_text(f"* monitor cells, seed {seed}, {len(draws)} devices, "
                          f"sigma {mismatch.SIGMA_V * 1e3:.0f} mV\n" + text)
    return cells_path, draws


def driver(name, source, out):
    """Inverter like a logic output stage, between a 20 ps source and a pin."""
    return (f"N{name}n {out} {source} 0      0      nmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"N{name}p {out} {source} vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"C{name}w {out} 0 {{0.15f*wire*cscale}}\n")


def gate_load(name, node, kind, nfin, length):
    """Gate of a device with source, drain and bulk on its rail, as a pin load."""
    rail = "vdda" if kind == "pmos" else "0"
    area = 1.08e-15 * nfin
    side = 80e-9 * nfin
    return (f"N{name} {rail} {node} {rail} {rail} {kind}_rvt nfin={nfin} l={length} "
            f"asej={area:.3e} adej={area:.3e} psej={side:.3e} pdej={side:.3e}\n")


def trig_load(name, node):
    """Trigger input of a ring (NAND gate at nfin 5 and 10, l=125n) with its wire."""
    return (gate_load(f"{name}p", node, "pmos", 5, "125n") + gate_load(f"{name}n", node, "nmos", 10, "125n")
            + f"C{name}w {node} 0 {{0.15f*wire*cscale}}\n")


def clock_load(name, node):
    """Clock input of the lap counter: four transmission gates and an inverter."""
    return "".join(gate_load(f"{name}{k}", node, kind, 1, "21n")
                   for k, kind in enumerate(("pmos", "pmos", "pmos", "nmos", "nmos", "nmos")))


def counter_nodeset(path, vdd):
    """Reset state of a lap counter instance, as a start for the operating point.

    The counter's latches and the clock chain from bit to bit gave a
    singular matrix at ff_cold for some seeds without it.
    """
    levels = {"m": 0.0, "mb": vdd, "mk": 0.0, "s": vdd, "sk": vdd}
    nodes = [f"v({path}.ckb)=0"] + [f"v({path}.{name}{bit})={level:g}" for bit in range(7)
                                     for name, level in levels.items()]
    return ".nodeset " + " ".join(nodes) + "\n"


def static(name, level):
    return f"R{name} {'vdrive' if level else '0'} {name} {{1k*rscale}}\n"


def trim_pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


def static_trims(prefix, value):
    return "".join(static(f"{prefix}{bit}", value >> bit & 1) for bit in range(5, -1, -1))


def rise(at):
    return f"0 0 {at:.4e} 0 {at + EDGE:.4e} {{vdd}}"


def fall(at):
    return f"0 {{vdd}} {at:.4e} {{vdd}} {at + EDGE:.4e} 0"


def deck_head(title, cfg, cells_path, *levels):
    includes = "".join(f".include {path}\n" for path in (cells_path, *levels))
    return f"""* {title}
{spice.header(cfg)}{includes}* KLU: the default solver loses the cold operating point on the counter stacks
.option method=trap klu
Vcell  vdda   0 {{vdd}}
Vdrive vdrive 0 {{vdd}}
"""


def deck_tail(tstop, waves, probes, max_step=MAX_STEP, stop=None):
    """Transient and waveform dump, ended early by the condition stop if given."""
    end = f"stop when {stop}" if stop else ""
    check = "" if stop else f".meas tran t_end find time at={0.9995 * tstop:.6e}\n"
    return f""".tran 1p {tstop:.4e} 0 {max_step:.2e}
{check}.control
set wr_singlescale
set wr_vecnames
{end}
run
wrdata {waves} {" ".join(probes)}
.endc
.end
"""


def vernier(trigger_a, trigger_b):
    """Both rings, the arbiter and the count gate with their wire loads and the counter's clock load."""
    return f"""xring_a  vdda 0 {trigger_a} {trim_pins("ta")} ring_a tdc_ring_a
xring_b  vdda 0 {trigger_b} {trim_pins("tb")} ring_b tdc_ring_b
xarbiter vdda 0 ring_a ring_b rst done tdc_arbiter
xgate    vdda 0 ring_b done lap_ck tdc_nor
{clock_load("Nck", "lap_ck")}Cw_ring_a ring_a 0 {{0.15f*wire*cscale}}
Cw_ring_b ring_b 0 {{0.15f*wire*cscale}}
Cw_lap_ck lap_ck 0 {{0.15f*wire*cscale}}
"""


def read_waves(path):
    try:
        return monitor_model.read_waves(path)
    except monitor_model.MonitorFitError as error:
        raise BenchError(str(error)) from None


# ==============================================================================
# Ring periods over trim codes
# ==============================================================================

def ring_run(cfg, folder, cells_path, codes_a, codes_b, tag):
    """Both rings free-running at a list of trim codes, one segment each.

    Each ring has its own trigger driver, as START and STOP are separate
    nets. On one shared trigger the two rings pulled each other and the
    period difference came out about 10 % small.
    """
    period = PERIOD[cfg["process"][:2]]
    settle, segment = 0.8 * period, 4.8 * period
    start = 0.2e-9
    count = max(len(codes_a), len(codes_b))
    codes_a = list(codes_a) + [codes_a[-1]] * (count - len(codes_a))
    codes_b = list(codes_b) + [codes_b[-1]] * (count - len(codes_b))
    tstop = start + count * segment

    def schedule(prefix, codes):
        lines = ""
        for bit in range(6):
            points = []
            for index, code in enumerate(codes):
                level = "{vdd}" if code >> bit & 1 else "0"
                begin = start + index * segment
                points.append(f"{begin + EDGE if index else 0:.4e} {level} {begin + segment:.4e} {level}")
            lines += (f"V{prefix}{bit} {prefix}{bit}_src 0 pwl({' '.join(points)})\n"
                      f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {{1k*rscale}}\n")
        return lines

    waves = folder / f"rings_{tag}.txt"
    waves.unlink(missing_ok=True)
    deck = deck_head(f"monitor rings, seed netlist, trims by segment", cfg, cells_path) + f"""
Vtrig trig_src 0 pwl({fall(start / 2)})
{driver("trig_a", "trig_src", "trig_a")}{driver("trig_b", "trig_src", "trig_b")}{static("rst", 1)}{schedule("ta", codes_a)}{schedule("tb", codes_b)}
{vernier("trig_a", "trig_b")}""" + deck_tail(tstop, waves.name, ["v(ring_a)", "v(ring_b)"])
    result = run_deck(deck, folder, f"rings_{tag}", tstop)
    data = read_waves(waves)
    windows = [(start + index * segment + settle, start + (index + 1) * segment) for index in range(count)]
    level = float(cfg["vdd"]) / 2
    periods_a = mb.segment_periods(data["time"], data["v(ring_a)"], level, windows)
    periods_b = mb.segment_periods(data["time"], data["v(ring_b)"], level, windows)
    return (dict(zip(codes_a, periods_a)), dict(zip(codes_b, periods_b)), result)


# ==============================================================================
# Front end
# ==============================================================================

def front_run(cfg, folder, cells_path):
    """mon_front at every skew and in calibration, one instance each."""
    period = PERIOD[cfg["process"][:2]]
    edge_at = 0.25e-9
    tstop = edge_at + RANGE_PS + 0.7 * period
    parts, probes = [], []
    cases = [(f"s{index}", skew, 0) for index, skew in enumerate(SKEWS)] + [("cal", 0.0, 1)]
    for name, skew, cal in cases:
        parts.append(f"""Vref_{name} ref_{name}_src 0 pwl({fall(edge_at)})
Vdiv_{name} div_{name}_src 0 pwl({fall(edge_at + skew)})
Varm_{name} arm_{name}_src 0 pwl({fall(0.05e-9)})
{driver(f"ref_{name}", f"ref_{name}_src", f"ref_{name}")}{driver(f"div_{name}", f"div_{name}_src", f"div_{name}")}{driver(f"arm_{name}", f"arm_{name}_src", f"arm_{name}")}{static(f"cal_{name}", cal)}x{name} vdda 0 ref_{name} div_{name} arm_{name} cal_{name} start_{name} stop_{name} mon_front
{trig_load(f"ls_{name}", f"start_{name}")}{trig_load(f"lp_{name}", f"stop_{name}")}""")
        probes += [f"v(ref_{name})", f"v(div_{name})", f"v(start_{name})", f"v(stop_{name})"]
    waves = folder / "front.txt"
    waves.unlink(missing_ok=True)
    deck = (deck_head("monitor front end at 13 skews and in calibration", cfg, cells_path)
            + "\n".join(parts) + deck_tail(tstop, waves.name, probes, FRONT_STEP))
    result = run_deck(deck, folder, "front", tstop)
    data = read_waves(waves)
    level = float(cfg["vdd"]) / 2
    measured = {}
    for name, _, _ in cases:
        edges = {pin: crossings(data["time"], data[f"v({pin}_{name})"], level, "rise")
                 for pin in ("ref", "div", "start", "stop")}
        for pin, found in edges.items():
            if found.size != 1:
                raise BenchError(f"front end {name}: {pin} rose {found.size} times")
        measured[name] = (float(edges["div"][0] - edges["ref"][0]), float(edges["stop"][0] - edges["start"][0]))
    skews = np.array([measured[f"s{index}"][0] for index in range(len(SKEWS))])
    intervals = np.array([measured[f"s{index}"][1] for index in range(len(SKEWS))])
    return skews, intervals, measured["cal"][1], result


# ==============================================================================
# Trim search in the logic
# ==============================================================================

_IMAGE_LOCK = threading.Lock()
_IMAGES = set()


def search_image(folder):
    """The search testbench, compiled once a bench run from the present RTL."""
    with _IMAGE_LOCK:
        image = folder / "monitor_trim.vvp"
        if image not in _IMAGES:
            image.unlink(missing_ok=True)
            done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "logic/tb"), "-o", str(image)]
                                  + [str(path) for path in RTL],
                                  capture_output=True, text=True)
            if done.returncode != 0:
                raise BenchError(f"iverilog: {done.stderr.strip()[-400:]}")
            _IMAGES.add(image)
    return image


def search(image, folder, interval, table_a, table_b, tag):
    table = folder / f"table_{tag}.txt"
    table.write_text(mb.table_text(interval, table_a, table_b))
    done = subprocess.run(["vvp", "-n", str(image), f"+table={table}"], capture_output=True, text=True,
                          timeout=300)
    (folder / f"search_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode}")
    return mb.search_result(done.stdout)


def trim_search(cfg, folder, cells_path, image, interval, measured_a, measured_b, runs, round_):
    """The logic's search on the measured periods, measuring the trims it ends on."""
    for attempt in range(PASSES):
        table_a, table_b = mb.trim_table(measured_a), mb.trim_table(measured_b)
        found = search(image, folder, interval, table_a, table_b, f"{round_}_{attempt}")
        if not found["found"]:
            return found, table_a, table_b
        codes_a, codes_b = needed_codes(found)
        new_a = sorted(codes_a - set(measured_a))
        new_b = sorted(codes_b - set(measured_b))
        if not new_a and not new_b:
            return found, table_a, table_b
        extra_a, extra_b, result = ring_run(cfg, folder, cells_path, new_a or [0], new_b or [0],
                                            f"{round_}_{attempt}")
        runs.append((f"rings_{round_}_{attempt}", result))
        measured_a.update(extra_a)
        measured_b.update(extra_b)
    raise BenchError(f"the search still moved to unmeasured trims after {PASSES} passes")


def needed_codes(result):
    """Trims of the loads that the search moved one code at a time, and the found pair."""
    loads = result["loads"]
    tail = [load for load in loads if load[2] < 0 or load[2] >= 24] or loads[-3:]
    codes_a = {load[0] for load in tail} | {result["trim_a"]}
    codes_b = {load[1] for load in tail} | {result["trim_b"]}
    return codes_a, codes_b


# ==============================================================================
# Long conversion
# ==============================================================================

def long_run(cfg, folder, cells_path, trims, interval, laps, period_b, name):
    """One conversion of the rings, arbiter and count gate at the found trims.

    The counter is left out to save time, and the count gate drives its
    clock-input load. The code is the count of lap clock edges before done.
    """
    t_reset, t_start = 0.2e-9, 0.6e-9
    tstop = t_start + interval + (laps + 1.5) * period_b
    level = float(cfg["vdd"]) / 2
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    deck = deck_head("monitor vernier, one long conversion at the found trims", cfg, cells_path) + f"""
Vstart start_src 0 pwl({fall(t_start)})
Vstop  stop_src  0 pwl({fall(t_start + interval)})
Vrst   rst_src   0 pwl(0 0 {t_reset:.4e} 0 {t_reset + EDGE:.4e} {{vdd}})
{driver("start", "start_src", "start")}{driver("stop", "stop_src", "stop")}{driver("rst", "rst_src", "rst")}
{static_trims("ta", trims[0])}{static_trims("tb", trims[1])}
{vernier("start", "stop")}Cdone done 0 {{0.3f*cscale}}
""" + deck_tail(tstop, waves.name, ["v(start)", "v(stop)", "v(ring_a)", "v(ring_b)", "v(done)", "v(lap_ck)"],
                LONG_STEP, stop=f"v(done) > {0.9 * float(cfg['vdd']):.4f}")
    # Nothing after done is used, so the run stops there. A run that stops
    # short for any other reason has no done edge and fails below.
    result = run_deck(deck, folder, name, None)
    data = read_waves(waves)
    time = data["time"]
    result["sim_ns"] = float(time[-1]) * 1e9
    edges = {name: crossings(time, data[f"v({name})"], level, "rise")
             for name in ("start", "stop", "ring_a", "ring_b", "done", "lap_ck")}
    for name in ("start", "stop"):
        if edges[name].size != 1:
            raise BenchError(f"long run: {name} rose {edges[name].size} times")
    if edges["done"].size != 1:
        raise BenchError(f"long run: done rose {edges['done'].size} times, the conversion did not end once")
    done_time = float(edges["done"][0])
    code = int(np.count_nonzero((edges["lap_ck"] > edges["stop"][0]) & (edges["lap_ck"] < done_time)))
    return dict(start=float(edges["start"][0]), stop=float(edges["stop"][0]), done=done_time, code=code,
                edges_a=edges["ring_a"], edges_b=edges["ring_b"], result=result)


# ==============================================================================
# Lap counter hold
# ==============================================================================

def hold_run(cfg, folder, cells_path):
    """Counters stopped at two codes by done, then watched for HOLD_NS."""
    period = HOLD_LAP[cfg["process"][:2]]
    t_reset, t_first = 0.2e-9, 0.6e-9
    parts, probes, done_at = [], [], {}
    pulses = max(HOLD_CODES)
    points = ["0 {vdd}"]
    for pulse in range(pulses):
        begin = t_first + pulse * period
        points += [f"{begin:.4e} {{vdd}}", f"{begin + EDGE:.4e} 0", f"{begin + period / 2:.4e} 0",
                   f"{begin + period / 2 + EDGE:.4e} {{vdd}}"]
    tstop = t_first + pulses * period + HOLD_NS * 1e-9 + 1e-9
    for code in HOLD_CODES:
        name = f"h{code}"
        done_at[name] = t_first + (code - 0.25) * period
        outs = " ".join(f"{name}_c{bit}" for bit in range(6, -1, -1))
        parts.append(f"""Vdone_{name} done_{name}_src 0 pwl({fall(done_at[name])})
{driver(f"done_{name}", f"done_{name}_src", f"done_{name}")}x{name}_gate vdda 0 ring_b done_{name} ck_{name} tdc_nor
x{name} vdda 0 ck_{name} rst {outs} lap_counter
Cw_ck_{name} ck_{name} 0 {{0.15f*wire*cscale}}
""" + "".join(f"Cload_{name}_c{bit} {name}_c{bit} 0 {{0.3f*cscale}}\n" for bit in range(7)))
        probes += [f"v(done_{name})"] + [f"v({name}_c{bit})" for bit in range(6, -1, -1)]
    waves = folder / "hold.txt"
    waves.unlink(missing_ok=True)
    nodesets = "".join(counter_nodeset(f"xh{code}", float(cfg["vdd"])) for code in HOLD_CODES)
    deck = deck_head("lap counters held by done", cfg, cells_path) + nodesets + f"""
Vring ring_src 0 pwl({" ".join(points)})
Vrst rst_src 0 pwl(0 0 {t_reset:.4e} 0 {t_reset + EDGE:.4e} {{vdd}})
{driver("ring", "ring_src", "ring_b")}{driver("rst", "rst_src", "rst")}
""" + "\n".join(parts) + deck_tail(tstop, waves.name, probes, HOLD_STEP)
    result = run_deck(deck, folder, "hold", tstop)
    data = read_waves(waves)
    vdd = float(cfg["vdd"])
    held = {}
    for code in HOLD_CODES:
        name = f"h{code}"
        rises = crossings(data["time"], data[f"v(done_{name})"], vdd / 2, "rise")
        if rises.size != 1:
            raise BenchError(f"hold run: done of {name} rose {rises.size} times")
        held[name] = mb.hold_time(data["time"], [data[f"v({name}_c{bit})"] for bit in range(6, -1, -1)],
                               float(rises[0]), vdd)
    return held, result


def hold_job(cfg, folder, seed):
    folder.mkdir(parents=True, exist_ok=True)
    cells_path, _ = seed_netlists(folder, seed)
    return hold_run(cfg, folder, cells_path)


# ==============================================================================
# Seeds
# ==============================================================================

_CPU = []
_CPU_LOCK = threading.Lock()


def run_deck(deck, folder, name, tstop):
    """One deck; tstop None for a deck that ends itself on a condition."""
    picks.check_passives(deck)
    result = spice.run(deck, folder, name, tstop=tstop, minutes=12)
    result["devices"] = spice.device_count(deck)
    result["sim_ns"] = tstop * 1e9 if tstop else 0.0
    with _CPU_LOCK:
        _CPU.append(result)
    return result


def one_seed(cfg, root, seed):
    folder = root / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells_path, draws = seed_netlists(folder, seed)
    figures = dict(seed=seed, devices=len(draws))
    runs, long = [], None

    # front end, skews and calibration
    skews, intervals, interval_cal, result = front_run(cfg, folder, cells_path)
    runs.append(("front", result))
    figures.update(skews=skews.tolist(), intervals=intervals.tolist(), interval_cal=interval_cal)

    # ring periods, then the logic's search until its last loads are measured.
    # The search model takes the arbiter threshold of the long run, so a
    # second round follows when the first moved the trims.
    image = search_image(root)
    measured_a, measured_b, result = ring_run(cfg, folder, cells_path, mb.BIT_CODES, mb.BIT_CODES, "bits")
    runs.append(("rings_bits", result))
    # A short pilot conversion at the first trims sets the threshold of the
    # search model, so that the long run is mostly at the final trims. The
    # long run's own threshold then checks them, and a second long run
    # follows when they move.
    model_offset, tried, long = 0.0, set(), None
    for round_ in range(3):
        found, table_a, table_b = trim_search(cfg, folder, cells_path, image, interval_cal - model_offset,
                                              measured_a, measured_b, runs, round_)
        figures.update(found=found["found"], trim_a=found["trim_a"], trim_b=found["trim_b"],
                       cal_code_model=found["cal_code"], loads=len(found["loads"]), rounds=round_ + 1)
        trims = (found["trim_a"], found["trim_b"])
        if not found["found"] or trims in tried:
            break

        # long conversion at the largest interval, so every lap used comes
        # before done, which changes the load of ring B
        period_a, period_b = table_a[trims[0]], table_b[trims[1]]
        lsb_guess = period_a - period_b
        if not lsb_guess > 0:
            raise BenchError(f"seed {seed}: ring A is not slower at the found trims")
        if round_ == 0:
            name, run_interval, laps = "pilot", PILOT_LAPS * lsb_guess, 2 * PILOT_LAPS + 6
        else:
            name, run_interval = f"long{round_ - 1}", float(intervals.max()) + 0.5 * lsb_guess
            laps = int(np.ceil(run_interval / (0.8 * lsb_guess))) + 3
        run = long_run(cfg, folder, cells_path, trims, run_interval, laps, period_b, name)
        runs.append((name, run["result"]))
        lags = mb.lap_lags(run["edges_a"], run["edges_b"], run["start"], run["stop"])
        run_interval = run["stop"] - run["start"]
        threshold, lap = mb.decision_threshold(lags, run["edges_a"], run["start"], run["done"], run_interval)
        model_offset = mb.model_offset(lags[:lap + 1], threshold)
        if round_ > 0:
            tried.add(trims)
            long = run
    figures["cpu_s"] = sum(result["cpu_s"] for _, result in runs)
    figures["runs"] = {name: result["cpu_s"] for name, result in runs}
    if not found["found"]:
        return figures
    if trims not in tried or long is None:
        raise BenchError(f"seed {seed}: the search moved the trims again with the measured threshold")
    figures["lsb_rings_ps"] = (table_a[trims[0]] - table_b[trims[1]]) * 1e12

    # vernier transfer and INL over the laps before done
    lags = lags[:lap + 1]
    first = mb.whole_lap(lags, intervals.min(), threshold)
    last = mb.whole_lap(lags, intervals.max(), threshold)
    if first is None or last is None:
        raise BenchError(f"seed {seed}: the long run did not reach the laps of +60 ps")
    lsb = mb.lap_lsb(lags, max(first - 1, 1), last)
    errors = mb.inl(skews, intervals, interval_cal, lags, threshold, lsb)
    lap_cal = mb.whole_lap(lags, interval_cal, threshold)
    cal_code = long["code"] - (lap - lap_cal)
    low, high = mb.code_span(lags, intervals, interval_cal, threshold, cal_code)
    figures.update(lsb_ps=lsb * 1e12, cal_code=cal_code, model_offset_ps=model_offset * 1e12, run_code=long["code"], decision_lap=lap,
                   threshold_ps=threshold * 1e12, run_interval_ps=run_interval * 1e12, inl=errors.tolist(),
                   inl_lsb=mb.worst_magnitude(errors, "INL"), code_min=low, code_max=high)
    if low < 1 or high > mb.CODE_TOP - 1:
        figures["wraps"] = True
    return figures


# ==============================================================================
# Main
# ==============================================================================

def parse_seeds(text):
    """Seeds from a list such as "1,2,3" or "1-30"."""
    seeds = []
    for part in text.split(","):
        first, _, last = part.strip().partition("-")
        if not first.isdigit() or (last and not last.isdigit()):
            raise ValueError(f"seeds {text!r} are not a list of whole numbers and ranges")
        seeds += list(range(int(first), int(last or first) + 1))
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"seeds {text!r} are empty or repeated")
    return seeds


def outcome(figures):
    """Worst INL of a seed, or None with the reason it fails the row."""
    if "error" in figures:
        return None, figures["error"]
    if not figures.get("found"):
        return None, "the trim search failed"
    if figures.get("wraps"):
        return None, (f"codes {figures['code_min']} to {figures['code_max']} leave the counter's "
                      f"range 1 to {mb.CODE_TOP - 1}")
    return figures["inl_lsb"], None


def main():
    parser = argparse.ArgumentParser(description="monitor INL over mismatch seeds")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS),
                        help="seeds, as 1,2,3 or 1-30")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--hold", choices=("auto", "yes", "no"), default="auto",
                        help="lap counter hold run; auto runs it at fast process corners")
    parser.add_argument("--record", help="write every seed's figures to this JSON file")
    parser.add_argument("--report", nargs="+", metavar="RECORD",
                        help="write the seed sweep document from these records and run nothing")
    args = parser.parse_args()
    if args.report:
        return seeds_report.write(args.report)
    cfg = spice.corner(args.corner)
    root = spice.run_folder("monitor", cfg["name"])
    try:
        seeds = parse_seeds(args.seeds)
    except ValueError as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    if cfg["process"][:2] not in PERIOD:
        print(f"monitor: no ring period guess for process {cfg['process']}", file=sys.stderr)
        return 1

    status, results, hold = 0, {}, None
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {seed: pool.submit(one_seed, cfg, root, seed) for seed in seeds}
        if args.hold == "yes" or (args.hold == "auto" and cfg["process"][:2] == "ff"):
            hold = pool.submit(hold_job, cfg, root / "hold", seeds[0])
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (BenchError, spice.SimulationError, WaveformError, mb.MonitorBenchError,
                    mismatch.MismatchError, picks.PickError, OSError, ValueError,
                    subprocess.SubprocessError) as error:
                results[seed] = dict(seed=seed, error=str(error))

    # per-seed figures
    inl_by_seed = {}
    for seed, figures in results.items():
        for key in ("trim_a", "trim_b", "cal_code_model", "cal_code", "lsb_rings_ps", "lsb_ps", "inl_lsb",
                    "code_min", "code_max", "cpu_s"):
            if key in figures:
                value = figures[key]
                print(f"seed{seed}_{key} = {value:.3f}" if isinstance(value, float) else f"seed{seed}_{key} = {value}")
        inl_by_seed[seed], reason = outcome(figures)
        print(f"seed{seed}_calibrated = {int(reason is None)}")
        if reason:
            print(f"monitor: seed {seed}: {reason}", file=sys.stderr)
            status = 1
    calibrated = sum(1 for value in inl_by_seed.values() if value is not None)
    print(f"calibrated = {calibrated}")
    print(f"seeds = {len(seeds)}")

    # A seed that does not calibrate has no transfer at all, so the bench
    # exits non-zero and prints no inl_lsb rather than a made-up figure.
    good = {seed: value for seed, value in inl_by_seed.items() if value is not None}
    if good:
        worst, seed = mb.worst_seed(good)
        print(f"inl_worst_seed = {seed}")
        print(f"inl_lsb{'' if calibrated == len(seeds) else '_calibrated'} = {worst:.3f}")
    lsbs = [figures["lsb_ps"] for figures in results.values() if "lsb_ps" in figures]
    if lsbs:
        print(f"lsb_max_ps = {max(lsbs):.3f}")
        print(f"lsb_min_ps = {min(lsbs):.3f}")

    if hold is not None:
        try:
            held, _ = hold.result()
            shortest = min(item["hold_ns"] for item in held.values())
            for name, item in held.items():
                print(f"hold_code_{name[1:]} = {item['code']}")
            print(f"hold_ns = {shortest:.1f}")
            print(f"hold_margin = {shortest / READ_NS:.2f}")
            wrong = [name for name, item in held.items() if item["code"] != int(name[1:])]
            if wrong or shortest / READ_NS < HOLD_LEAST:
                print(f"monitor: the lap counter held {shortest:.1f} ns (codes {[held[n]['code'] for n in held]}), "
                      f"needs {HOLD_LEAST:g} times the {READ_NS:g} ns the logic may take to read it",
                      file=sys.stderr)
                status = 1
        except (BenchError, spice.SimulationError, WaveformError, mismatch.MismatchError, picks.PickError,
                mb.MonitorBenchError, OSError, ValueError) as error:
            print(f"monitor: hold run: {error}", file=sys.stderr)
            status = 1

    if args.record:
        Path(args.record).write_text(json.dumps(dict(corner=cfg["name"], cpu_s=sum(run["cpu_s"] for run in _CPU),
                                                     results={str(seed): figures for seed, figures in results.items()}),
                                                indent=1, default=float) + "\n")
    print(f"devices = {max(figures.get('devices', 0) for figures in results.values())}")
    print(f"sim_ns = {sum(run['sim_ns'] for run in _CPU):.1f}")
    print(f"cpu_s = {sum(run['cpu_s'] for run in _CPU):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
