#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/dco.py    DCO band table, overlap, steps, power and pushing
# ------------------------------------------------------------------------------
import argparse
import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import dco, picks, spice  # noqa: E402

TARGET = 6.5e9
STEP_BANDS = (0, 16, 31)
TABLE_BANDS = (0, 8, 16, 24, 31)
POINTS_FILE = "dco_points.json"

# Time steps a guessed period. At 50 the adaptive step placement moves f by
# up to 0.012% from deck to deck (0.7 tracking LSB), at 100 by 0.005% and at
# 200 by 0.001%, so the steps within one band take finer runs.
STEPS = 50
STEPS_CODE = 100
STEPS_CARRY = 200

# Fine and tracking codes around the lock point. A carry moves the fine code up
# by one and the tracking code down by four, which should leave f unchanged.
CARRY_CODES = ((127, 8), (128, 4), (128, 12), (129, 8), (120, 8), (136, 8))

# The fine bank spans 17 to 23% of f, so a fast end guessed 15% above the
# slow end still leaves every edge inside the window.
FINE_SPAN_GUESS = 1.15

# Band 0 at fine 0, below the slowest crossing of each process letter
FIRST_GUESS = {"ss": 1.4e9, "tt": 1.9e9, "ff": 2.0e9}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--table", action="store_true", help="also run fine code 128 at five bands")
    parser.add_argument("--carry", action="store_true", help="also run the fine and tracking carries at band 16")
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

    # Only the power runs go on past the last timed edge.
    def run(band, fine, guess, track=dco.TRACK_MID, steps=STEPS, supply=None, early=True):
        nonlocal cpu, simulated
        result = dco.point(values, band, fine, folder, guess=guess, netlist=netlist, track=track, steps=steps,
                           supply=supply, early=early)
        cpu += result["cpu_s"]
        simulated += result["sim_s"]
        return result

    # Band table at both ends of fine and tracking
    low, high = [], []
    guess = FIRST_GUESS.get(str(values["process"]).lower()[:2], min(FIRST_GUESS.values()))
    for band in range(dco.BANDS):
        slow = run(band, 0, guess, track=0)
        low.append(slow["frequency"])
        high.append(run(band, dco.FINES - 1, slow["frequency"] * FINE_SPAN_GUESS, track=dco.TRACKS - 1)["frequency"])
        guess = slow["frequency"]
    devices = spice.device_count(Path(slow["deck"]).read_text())

    figures["fmin_ghz"] = low[0] / 1e9
    figures["fmax_ghz"] = high[-1] / 1e9
    figures["overlap_min_pct"] = dco.overlap_min_pct(low, high)
    steps = {band: dco.fine_step_pct(low[band], high[band]) for band in STEP_BANDS}
    for band, step in steps.items():
        figures[f"fine_step_pct_b{band}"] = step
    figures["fine_step_pct_max"] = picks.largest(steps.values(), "fine steps")

    # Tracking step across the bank at the middle fine code, where the loop locks
    tracking = {}
    for band in STEP_BANDS:
        slow = run(band, dco.FINES // 2, low[band], track=0, steps=STEPS_CODE)["frequency"]
        fast = run(band, dco.FINES // 2, low[band], track=dco.TRACKS - 1, steps=STEPS_CODE)["frequency"]
        tracking[band] = (slow, fast)
        figures[f"track_step_pct_b{band}"] = dco.track_step_pct(slow, fast)
    figures["track_step_pct_max"] = picks.largest(
        [figures[f"track_step_pct_b{band}"] for band in STEP_BANDS], "tracking steps")

    # Fine MSB carry, the step the loop crosses most often
    below = run(16, 127, low[16], steps=STEPS_CODE)["frequency"]
    above = run(16, 128, low[16], steps=STEPS_CODE)["frequency"]
    figures["fine_msb_step_pct"] = (above / below - 1.0) * 100.0

    # Power at the code nearest the top output frequency
    band, fine = dco.nearest_band(low, high, TARGET)
    points = {0: low[band], dco.FINES - 1: high[band]}
    for attempt in range(3):
        nearest = run(band, fine, TARGET, early=False)
        points[fine] = nearest["frequency"]
        better = dco.fine_code_for(points, TARGET)
        if better in points or attempt == 2:
            break
        fine = better
    figures["band_6g5"] = band
    figures["fine_6g5"] = fine
    figures["f_6g5_ghz"] = nearest["frequency"] / 1e9
    figures["power_mw"] = nearest["power"] * 1e3

    # Supply pushing at the same code
    spent = cpu
    rails = dco.supplies(values)
    pushed = [run(band, fine, nearest["frequency"], steps=STEPS_CODE, supply=rail)["frequency"] for rail in rails]
    figures["pushing_pct_per_10mv"] = dco.pushing_pct_per_10mv(*pushed, *rails)
    print(f"# pushing: vdda {rails[0]:.4g} and {rails[1]:.4g} V, codes at {values['vdd']:.4g} V, "
          f"{pushed[0] / 1e9:.5g} and {pushed[1] / 1e9:.5g} GHz, cpu {cpu - spent:.1f} s")

    if arguments.table:
        for band in TABLE_BANDS:
            middle = run(band, 128, low[band])
            figures[f"f_b{band}_f0_ghz"] = low[band] / 1e9
            figures[f"f_b{band}_f128_ghz"] = middle["frequency"] / 1e9
            figures[f"f_b{band}_f255_ghz"] = high[band] / 1e9

    if arguments.carry:
        carry = {(fine, track): run(16, fine, low[16], track=track, steps=STEPS_CARRY)["frequency"]
                 for fine, track in CARRY_CODES}
        tracking_fine = [run(16, dco.FINES // 2, low[16], track=track, steps=STEPS_CARRY)["frequency"]
                         for track in (0, dco.TRACKS - 1)]
        figures["track_step_pct_fine"] = dco.track_step_pct(*tracking_fine)
        figures["carry_lsb_pct"] = (carry[129, 8] / carry[128, 12] - 1.0) * 100.0
        figures["carry_msb_pct"] = (carry[128, 4] / carry[127, 8] - 1.0) * 100.0
        figures["fine_step_pct_local"] = dco.fine_step_pct(carry[120, 8], carry[136, 8], 16)
        figures["fine_track_ratio"] = figures["fine_step_pct_local"] / figures["track_step_pct_fine"]

    record = dict(corner=values["name"], process=values["process"], vdd=values["vdd"], temp=values["temp"],
                  rscale=values["rscale"], cscale=values["cscale"], wire=values["wire"],
                  low_hz=low, high_hz=high,
                  track_hz={str(band): list(pair) for band, pair in tracking.items()})
    (folder / POINTS_FILE).write_text(json.dumps(record, indent=1) + "\n")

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
