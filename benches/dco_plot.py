#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/dco_plot.py    DCO tuning curves at three corners
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "C0", "ss_hot": "C3", "ff_cold": "C2"}
BANDS = 32
SPAN = (3.25e9, 6.5e9)


class PlotError(ValueError):
    pass


def load(path, corner):
    """Band table of one bench run, checked for shape and order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no dco bench output at {path}")
    record = json.loads(path.read_text())
    for key in ("corner", "low_hz", "high_hz"):
        if key not in record:
            raise PlotError(f"{path} has no {key}")
    if record["corner"] != corner:
        raise PlotError(f"{path} holds corner {record['corner']}, not {corner}")
    low = [float(value) for value in record["low_hz"]]
    high = [float(value) for value in record["high_hz"]]
    if len(low) != BANDS or len(high) != BANDS:
        raise PlotError(f"{path} has {len(low)} and {len(high)} bands, not {BANDS}")
    for band, (slow, fast) in enumerate(zip(low, high)):
        if not (math.isfinite(slow) and math.isfinite(fast) and 0 < slow < fast):
            raise PlotError(f"{path}: band {band} runs from {slow} to {fast} Hz")
    return dict(record, low_hz=low, high_hz=high)


def plot(records, path):
    figure, axis = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    bands = list(range(BANDS))
    for corner, record in records.items():
        colour = COLOURS.get(corner, "k")
        low = [value / 1e9 for value in record["low_hz"]]
        high = [value / 1e9 for value in record["high_hz"]]
        axis.vlines(bands, low, high, color=colour, lw=3, alpha=0.35)
        axis.plot(bands, low, "v-", color=colour, ms=3, lw=0.8,
                  label=f"{corner}, wire={record.get('wire', 1):g}: fine 0, track 0")
        axis.plot(bands, high, "^--", color=colour, ms=3, lw=0.8, label=f"{corner}: fine 255, track 15")
    for edge in SPAN:
        axis.axhline(edge / 1e9, color="0.4", lw=0.7, ls=":")
    axis.set_yscale("log")
    axis.set_yticks([1.5, 2, 3, 4, 5, 6.5, 8, 10, 13, 16])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlim(-0.7, BANDS - 0.3)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO tuning range by band, transistors (dco bench); dotted: 3.25 and 6.5 GHz", fontsize=9)
    axis.grid(True, which="major", lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="upper left", ncol=1)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build/run"), help="folder holding dco_plot_CORNER")
    parser.add_argument("--output", default=str(ROOT / "doc/dco_tuning.png"))
    arguments = parser.parse_args()
    try:
        records = {corner: load(Path(arguments.runs) / f"dco_plot_{corner}" / "dco_points.json", corner)
                   for corner in CORNERS}
    except (PlotError, ValueError, TypeError) as error:
        print(f"dco plot: {error}", file=sys.stderr)
        return 1
    plot(records, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
