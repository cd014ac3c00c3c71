#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/noise_plot.py    phase noise by source from a noise bench run
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import noise  # noqa: E402

LABELS = {"dco_thermal": "DCO thermal, loop-filtered",
          "dco_flicker": "DCO flicker, loop-filtered",
          "detector": "detector, loop-filtered"}


def plot(summary, path):
    grid = np.asarray(summary["grid"])
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.semilogx(grid, noise.to_dbc(summary["free_running"]), "--", color="0.5", lw=0.9,
                  label="DCO free-running")
    for key, label in LABELS.items():
        density = np.maximum(np.asarray(summary["densities"][key]), 1e-60)
        axis.semilogx(grid, noise.to_dbc(density), lw=1.1, label=f"{label}, {summary['parts'][key] * 1e12:.2f} ps")
    frequency, density = noise.periodogram(summary["error"])
    axis.semilogx(frequency, noise.to_dbc(np.maximum(density, 1e-60)), ".", ms=3,
                  label=f"limit cycle (model), {summary['parts']['quantisation'] * 1e12:.2f} ps")
    axis.axvspan(noise.F_LOW, noise.F_HIGH, color="0.93", zorder=0)
    axis.set_xlim(1e4, noise.F_HIGH * 1.05)
    axis.set_ylim(-170, -50)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at 6.5 GHz (dBc/Hz)")
    axis.set_title(f"bbpll phase noise by source, N = 26, {summary['corner']}: "
                   f"{summary['total'] * 1e12:.2f} ps rms (estimate)", fontsize=9)
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--summary", default=None, help="noise_summary.json of the run")
    arguments = parser.parse_args()
    source = Path(arguments.summary or ROOT / f"build/run/noise_{arguments.corner}/noise_summary.json")
    if not source.is_file():
        print(f"noise plot: no bench output at {source}", file=sys.stderr)
        return 1
    summary = json.loads(source.read_text())
    for key in ("grid", "free_running", "densities", "error", "parts", "total", "corner"):
        if key not in summary:
            print(f"noise plot: {source} has no {key}; the bench did not finish", file=sys.stderr)
            return 1
    if summary["corner"] != arguments.corner:
        print(f"noise plot: {source} holds corner {summary['corner']}", file=sys.stderr)
        return 1
    target = ROOT / f"doc/phase_noise_{arguments.corner}.png"
    plot(summary, target)
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
