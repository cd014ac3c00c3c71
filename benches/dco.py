#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/dco.py    DCO band table, overlap, fine step and power
# ------------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import dco, picks, spice  # noqa: E402

TARGET = 6.5e9
STEP_BANDS = (0, 16, 31)
TABLE_BANDS = (0, 8, 16, 24, 31)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--table", action="store_true", help="also run fine code 128 at five bands")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    values = spice.corner(arguments.corner)
    folder = spice.run_folder("dco")
    netlist = spice.netlist()
    started = time.time()
    cpu = 0.0
    simulated = 0.0
    figures = {}

    def run(band, fine, guess):
        nonlocal cpu, simulated
        result = dco.point(values, band, fine, folder, guess=guess, netlist=netlist)
        cpu += result["cpu_s"]
        simulated += result["sim_s"]
        return result

    # Band table at both fine ends
    low, high = [], []
    guess = 1.5e9
    for band in range(dco.BANDS):
        slow = run(band, 0, guess)
        low.append(slow["frequency"])
        high.append(run(band, dco.FINES - 1, slow["frequency"])["frequency"])
        guess = slow["frequency"]
    devices = spice.device_count(Path(slow["deck"]).read_text())

    figures["fmin_ghz"] = low[0] / 1e9
    figures["fmax_ghz"] = high[-1] / 1e9
    figures["overlap_min_pct"] = dco.overlap_min_pct(low, high)
    steps = {band: dco.fine_step_pct(low[band], high[band]) for band in STEP_BANDS}
    for band, step in steps.items():
        figures[f"fine_step_pct_b{band}"] = step
    figures["fine_step_pct_max"] = picks.largest(steps.values(), "fine steps")

    # Fine MSB carry, the step the loop crosses most often
    below = run(16, 127, low[16])["frequency"]
    above = run(16, 128, low[16])["frequency"]
    figures["fine_msb_step_pct"] = (above / below - 1.0) * 100.0

    # Power at the code nearest the top output frequency
    band, fine = dco.nearest_band(low, high, TARGET)
    points = {0: low[band], dco.FINES - 1: high[band]}
    for _ in range(3):
        nearest = run(band, fine, TARGET)
        points[fine] = nearest["frequency"]
        better = dco.fine_code_for(points, TARGET)
        if better in points:
            break
        fine = better
    figures["band_6g5"] = band
    figures["fine_6g5"] = fine
    figures["f_6g5_ghz"] = nearest["frequency"] / 1e9
    figures["power_mw"] = nearest["power"] * 1e3

    if arguments.table:
        for band in TABLE_BANDS:
            middle = run(band, 128, low[band])
            figures[f"f_b{band}_f0_ghz"] = low[band] / 1e9
            figures[f"f_b{band}_f128_ghz"] = middle["frequency"] / 1e9
            figures[f"f_b{band}_f255_ghz"] = high[band] / 1e9

    figures["devices"] = devices
    figures["sim_ns"] = simulated * 1e9
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, dco.DcoError, picks.PickError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
