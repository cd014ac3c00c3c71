#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/outbuf.py    output gate glitches, swing and power
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import picks, spice
from bbpll.detector import gate_glitches, smallest_swing

FREQUENCY = 6.5e9
PERIOD    = 1 / FREQUENCY
EDGE      = 20e-12
PHASES    = 32
SPACING   = 4.5        # periods between en toggles, see toggles()
START     = 3          # periods with en low before the first toggle
STEADY    = 16         # periods of the enabled run
SKIP      = 6          # periods left out of the enabled measures


# ==============================================================================
# Decks
# ==============================================================================

def fixture():
    """Clock and enable drivers, the buffer and its 60 fF load."""
    return f"""
.include {spice.netlist()}
.option method=trap
Vcell vdda 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}
Vck cksrc 0 PULSE(0 {{vdd}} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Nckn ck cksrc 0      0      nmos_rvt nfin=4 l=21n asej=4.320e-15 adej=4.320e-15 psej=3.200e-07 pdej=3.200e-07
Nckp ck cksrc vdrive vdrive pmos_rvt nfin=4 l=21n asej=4.320e-15 adej=4.320e-15 psej=3.200e-07 pdej=3.200e-07
Nenn en ensrc 0      0      nmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Nenp en ensrc vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Cck ck 0 {{0.15f*wire*cscale}}
Cen en 0 {{0.15f*wire*cscale}}
Xbuf vdda 0 ck en out outbuf
Cload out 0 {{60f*cscale}}
"""


def toggles():
    """en edges stepping by 1/(2*PHASES) of a period, so rises and falls each see PHASES phases.

    en stays high for about 4.5 periods. With a whole number of periods the
    fall lands as close to a sampling edge as the rise, and a picosecond of
    difference between the flop's setup for a rising and a falling enable
    moves the pulse count by one.
    """
    step = PERIOD * (SPACING + 1 / (2 * PHASES))
    return [START * PERIOD + 0.3 * PERIOD + index * step for index in range(2 * PHASES)]


def glitch_deck(cfg, folder):
    times = toggles()
    # en drives through an inverter, so the source moves the opposite way
    points = ["0 {vdd}"]
    level_high = True
    for time in times:
        start, end = ("{vdd}", "0") if level_high else ("0", "{vdd}")
        points += [f"{time - EDGE / 2} {start}", f"{time + EDGE / 2} {end}"]
        level_high = not level_high
    stop = times[-1] + SPACING * PERIOD
    return f"""* outbuf enable toggled at {PHASES} phases
{spice.header(cfg)}{fixture()}
Ven ensrc 0 PWL({' '.join(points)})
.tran 0.5p {stop + 1e-12} 0 2p
.meas tran t_end find time at={stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/glitch.txt v(ck) v(en) v(out)
.endc
.end
""", stop


def steady_deck(cfg, folder):
    # In batch mode ngspice simulates a deck with a run command and a .meas
    # of kind avg a second time after the control section, so quit ends it.
    stop = STEADY * PERIOD + PERIOD / 2
    begin, end = SKIP * PERIOD + PERIOD / 2, stop
    return f"""* outbuf enabled, 6.5 GHz into 60 fF
{spice.header(cfg)}{fixture()}
Ven ensrc 0 0
.tran 0.5p {stop + 1e-12} 0 2p
.meas tran t_end find time at={stop}
.meas tran i_cell avg i(vcell) from={begin} to={end}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/steady.txt v(out)
quit
.endc
.end
""", stop, begin, end


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    cfg = spice.corner(args.corner)
    vdd = cfg["vdd"]
    folder = spice.run_folder("outbuf", cfg["name"])

    deck, stop, begin, end = steady_deck(cfg, folder)
    picks.check_passives(deck)
    steady = spice.run(deck, folder, "steady", tstop=stop, minutes=5)
    table = np.loadtxt(folder / "steady.txt", skiprows=1)
    # overshoot past the rails is not swing
    swing = smallest_swing(table[:, 0], np.clip(table[:, 1], 0, vdd), PERIOD, begin, end)
    power = -steady["values"]["i_cell"] * vdd
    devices = spice.device_count(deck)

    deck, glitch_stop = glitch_deck(cfg, folder)
    picks.check_passives(deck)
    toggled = spice.run(deck, folder, "glitch", tstop=glitch_stop, minutes=10)
    table = np.loadtxt(folder / "glitch.txt", skiprows=1)
    time, enable, out = table[:, 0], table[:, 2], table[:, 3]

    # Edges while the gate is closed and wrong pulse counts while it is open
    # add to the glitch figure, so a gate stuck open fails the row.
    gate = gate_glitches(time, enable, out, vdd, PERIOD)
    toggles_seen = gate["en_rises"] + gate["en_falls"]
    if toggles_seen != 2 * PHASES:
        raise spice.SimulationError(f"expected {2 * PHASES} en edges, found {toggles_seen}")

    print(f"glitches = {gate['glitches']}")
    print(f"swing_pct = {100 * swing / vdd:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"short_pulses = {gate['short_pulses']}")
    print(f"disabled_edges = {gate['disabled_edges']}")
    print(f"pulse_count_errors = {gate['count_errors']}")
    print(f"pulses = {gate['pulses']}")
    print(f"devices = {devices}")
    print(f"sim_ns = {(stop + glitch_stop) * 1e9:.2f}")
    print(f"cpu_s = {steady['cpu_s'] + toggled['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
