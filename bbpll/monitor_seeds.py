# ------------------------------------------------------------------------------
# bbpll/monitor_seeds.py    monitor seed sweep document
# ------------------------------------------------------------------------------
import datetime
import json
from pathlib import Path

from .rst import simple_table

ROOT   = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc/monitor_seeds.rst"
LIMIT  = 1.5


def _reason(figures):
    if "error" in figures:
        return figures["error"]
    if not figures.get("found"):
        return "the trim search failed"
    if figures.get("wraps"):
        return f"codes {figures['code_min']} to {figures['code_max']} leave the counter's range"
    return None


def corner_section(number, record):
    results = record["results"]
    lines, failures, inls = [], [], []
    for seed in sorted(results, key=int):
        figures = results[seed]
        reason = _reason(figures)
        if reason and "error" in figures:
            lines.append([seed, "", "", "", "", "", "", "fails"])
        else:
            inl = figures.get("inl_lsb")
            lines.append([seed, figures["trim_a"], figures["trim_b"],
                          figures.get("cal_code", ""), f"{figures['lsb_ps']:.3f}" if "lsb_ps" in figures else "",
                          f"{inl:.2f}" if inl is not None else "",
                          f"{figures['code_min']} to {figures['code_max']}" if "code_min" in figures else "",
                          "fails" if reason else ("meets" if inl <= LIMIT else "misses")])
        if reason:
            failures.append(f"* seed {seed}: {reason}")
        elif figures.get("inl_lsb") is not None:
            inls.append((figures["inl_lsb"], seed))
    calibrated = len(results) - len(failures)
    worst = max(inls) if inls else None
    summary = (f"{calibrated} of {len(results)} seeds calibrated. ")
    if worst:
        summary += f"The worst INL of a calibrated seed is {worst[0]:.2f} LSB (seed {worst[1]})."
    lsbs = [results[seed]["lsb_ps"] for seed in results if "lsb_ps" in results[seed]]
    if lsbs:
        summary += f" The trimmed LSB lies between {min(lsbs):.2f} and {max(lsbs):.2f} ps."
    failed = ("The seeds below failed their calibration.\n\n" + "\n".join(failures)) if failures else \
        "No seed failed its calibration."
    over = sorted(int(seed) for value, seed in inls if value > LIMIT)
    failed += "\n\n" if failures else " "
    if over:
        failed += (f"Seed{'s' if len(over) > 1 else ''} {', '.join(str(seed) for seed in over)} "
                   f"miss{'' if len(over) > 1 else 'es'} the limit of {LIMIT} LSB.")
    else:
        failed += f"Every calibrated seed meets the limit of {LIMIT} LSB."
    title = f"{number}. {record['corner']}"
    table = _joined(["Seed", "trim_a", "trim_b", "Cal. code", "LSB ps", "INL LSB", "Codes", "Row"], lines)
    return f"""{title}
{"=" * len(title)}

The results of each seed at {record['corner']} are listed below. The run took
{record['cpu_s'] / 60:.0f} CPU minutes.

{table}

{summary}

{failed}
"""


def write(paths, report=REPORT):
    records = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            print(f"monitor: no record {path}")
            return 1
        records.append(json.loads(path.read_text()))
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    sections = "\n".join(corner_section(number, record) for number, record in enumerate(records, start=2))
    corners = " and ".join(record["corner"] for record in records)
    text = f""".. ------------------------------------------------------------------------------
.. monitor_seeds.rst    monitor over 30 mismatch seeds
.. ------------------------------------------------------------------------------

=================================
Monitor over 30 mismatch seeds
=================================

1. Runs
=======

The monitor bench was run outside CI over seeds 1 to 30 at {corners}
(``make monitor-seeds``, {stamp}). The figures come from the schematic
(transistors with estimated wire loads), with a threshold offset drawn for
every FinFET of the monitor from a Gaussian of 10 mV sigma. Each seed is
trimmed by the logic's own search in Icarus on the ring periods that the seed
has, and its INL is taken over +-60 ps after offset calibration against its
own LSB. A seed whose search fails, whose conversion never ends, or whose
codes leave the counter's range fails the row. The specification's limit is
{LIMIT} LSB.

{sections}"""
    Path(report).write_text(text)
    print(f"report written to {Path(report).relative_to(ROOT)}")
    return 0


def _joined(header, lines):
    return "\n".join(simple_table(header, lines))
