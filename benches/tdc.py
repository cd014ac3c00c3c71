#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/tdc.py    vernier TDC ring periods, LSB and one conversion
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import spice, tdc
from bbpll.waveform import WaveformError, crossings

ROOT       = Path(__file__).resolve().parent.parent
EDGE       = 20e-12     # source ramps into the driver inverters
T_RESET    = 0.3e-9     # reset released
T_START    = 1.0e-9     # start source edge
INTERVAL   = 60e-12     # stop source edge after the start source edge
T_STOP     = 19e-9      # covers about 60 laps of ring B at every corner
SETTLE     = 0.5e-9     # code must be stable this long before the end
CODE_NAMES = [f"c{k}" for k in range(tdc.CODE_BITS - 1, -1, -1)]


# ==============================================================================
# Deck
# ==============================================================================

def driver(name, source, out):
    """Inverter like a logic output stage, between a 20 ps source and the TDC."""
    return (f"N{name}n {out} {source} 0      0      nmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"N{name}p {out} {source} vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.16e-15 adej=2.16e-15 psej=160e-9 pdej=160e-9\n"
            f"C{name}w {out} 0 {{0.15f*wire*cscale}}\n")


def trim_lines(prefix, value):
    lines = []
    for bit, level in zip(range(tdc.TRIM_BITS - 1, -1, -1), tdc.trim_bits(value)):
        supply = "vdrive" if level else "0"
        lines.append(f"R{prefix}{bit} {supply} {prefix}{bit} {{1k*rscale}}\n")
    return "".join(lines)


def conversion_deck(cfg, trim_a, trim_b, waves):
    """Reset, then start and stop edges INTERVAL apart; rings run to the end."""
    t_stop_src = T_START + INTERVAL
    trims_a = " ".join(f"ta{k}" for k in range(tdc.TRIM_BITS - 1, -1, -1))
    trims_b = " ".join(f"tb{k}" for k in range(tdc.TRIM_BITS - 1, -1, -1))
    probes = " ".join(["v(start)", "v(stop)", "v(xtdc.ring_a)", "v(xtdc.ring_b)", "v(done)"]
                      + [f"v({name})" for name in CODE_NAMES])
    loads = "".join(f"Cload_{name} {name} 0 {{0.3f*cscale}}\n" for name in CODE_NAMES + ["done"])
    return f"""* tdc conversion, trims {trim_a} and {trim_b}, source interval {INTERVAL * 1e12:.0f} ps
{spice.header(cfg)}.include {spice.netlist()}
.include {ROOT / 'spice/tdc.sp'}
* KLU: the default sparse solver loses the cold operating point on the
* counter's stack nodes, which sit at vdd minus a threshold in reset
.option method=trap klu
Vcell vdda 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* sources, inverted by the drivers
Vstart start_src 0 pwl 0 {{vdd}} {T_START} {{vdd}} {T_START + EDGE} 0
Vstop  stop_src  0 pwl 0 {{vdd}} {t_stop_src} {{vdd}} {t_stop_src + EDGE} 0
Vrst   rst_src   0 pwl 0 0 {T_RESET} 0 {T_RESET + EDGE} {{vdd}}
{driver("start", "start_src", "start")}{driver("stop", "stop_src", "stop")}{driver("rst", "rst_src", "rst")}
* static trims
{trim_lines("ta", trim_a)}{trim_lines("tb", trim_b)}
* logic input loads
{loads}
Xtdc vdda 0 start stop rst {trims_a} {trims_b} done {" ".join(CODE_NAMES)} tdc

.tran 1p {T_STOP}
.meas tran t_end find time at={0.9995 * T_STOP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} {probes}
.endc
.end
"""


# ==============================================================================
# Measures
# ==============================================================================

def read_waves(path):
    header = Path(path).read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise spice.SimulationError(f"{path}: {len(header)} names for {data.shape} values")
    return {name: data[:, k] for k, name in enumerate(header)}


def measure(waves, vdd):
    time = waves["time"]
    level = vdd / 2
    period_a = tdc.ring_period(time, waves["v(xtdc.ring_a)"], level)
    period_b = tdc.ring_period(time, waves["v(xtdc.ring_b)"], level)
    lsb = tdc.resolution(period_a, period_b)
    interval = tdc.first_interval(time, waves["v(start)"], waves["v(stop)"], level)
    done = crossings(time, waves["v(done)"], level, "rise")
    if done.size != 1 or crossings(time, waves["v(done)"], level, "fall").size:
        raise WaveformError(f"done must rise once and stay high, rose at {done}")
    if done[0] > time[-1] - SETTLE:
        raise WaveformError(f"done rose at {done[0] * 1e9:.2f} ns, too late to read the code")
    settled = time >= time[-1] - SETTLE
    for name in CODE_NAMES:
        bit = waves[f"v({name})"][settled]
        if np.ptp(bit) > 0.3 * vdd:
            raise WaveformError(f"{name} still moving after done")
    code = tdc.read_code([waves[f"v({name})"][-1] for name in CODE_NAMES], vdd)
    return dict(period_a=period_a, period_b=period_b, lsb=lsb, interval=interval,
                code=code, code_expected=tdc.expected_code(interval, lsb), done=done[0])


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--trim-a", type=int, default=tdc.TRIM_A_DEFAULT)
    parser.add_argument("--trim-b", type=int, default=tdc.TRIM_B_DEFAULT)
    args = parser.parse_args()
    cfg = spice.corner(args.corner)
    folder = spice.run_folder("tdc", cfg["name"])
    waves = folder / "conversion.txt"
    waves.unlink(missing_ok=True)

    try:
        deck = conversion_deck(cfg, args.trim_a, args.trim_b, waves.name)
        result = spice.run(deck, folder, "conversion", tstop=T_STOP, minutes=10)
        figures = measure(read_waves(waves), float(cfg["vdd"]))
    except (spice.SimulationError, WaveformError, tdc.TdcError, OSError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1

    print(f"tdc.lsb_ps = {figures['lsb'] * 1e12:.3f}")
    print(f"tdc.period_a_ps = {figures['period_a'] * 1e12:.2f}")
    print(f"tdc.period_b_ps = {figures['period_b'] * 1e12:.2f}")
    print(f"tdc.interval_ps = {figures['interval'] * 1e12:.2f}")
    print(f"tdc.code = {figures['code']}")
    print(f"tdc.code_expected = {figures['code_expected']}")
    print(f"tdc.done_ns = {figures['done'] * 1e9:.3f}")
    print(f"tdc.devices = {spice.device_count(deck)}")
    print(f"tdc.sim_ns = {T_STOP * 1e9:.1f}")
    print(f"tdc.cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
