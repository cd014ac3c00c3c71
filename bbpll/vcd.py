# ------------------------------------------------------------------------------
# bbpll/vcd.py    event records of XSPICE digital nodes
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(ValueError):
    pass


class Signal:
    """Value changes of one digital node: times (s) and states (0, 1, or -1 for x and z)."""

    def __init__(self, name, times, states):
        self.name = name
        self.times = np.asarray(times, dtype=float)
        self.states = np.asarray(states, dtype=int)

    def at(self, instants):
        """State in force at each instant; a change at the instant itself counts."""
        instants = np.asarray(instants, dtype=float)
        if self.times.size == 0:
            raise VcdError(f"{self.name} has no value")
        index = np.searchsorted(self.times, instants, side="right") - 1
        if np.any(index < 0):
            raise VcdError(f"{self.name} has no value before {float(np.min(instants)):.4g} s")
        return self.states[index]

    def edges(self, kind="rise"):
        """Times where the state goes 0 to 1 (rise) or 1 to 0 (fall)."""
        before, after = self.states[:-1], self.states[1:]
        if kind == "rise":
            mask = (before == 0) & (after == 1)
        elif kind == "fall":
            mask = (before == 1) & (after == 0)
        else:
            raise VcdError(f"unknown edge {kind!r}")
        return self.times[1:][mask]


def parse(text):
    """Scalar signals of a VCD text, as a dict of Signal by node name."""
    header = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not header:
        raise VcdError("no $timescale in the VCD")
    unit = int(header.group(1)) * _SCALE[header.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text):
        codes[code] = name
    if not codes:
        raise VcdError("no scalar $var in the VCD")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise VcdError("no $enddefinitions in the VCD")

    changes = {name: ([], []) for name in codes.values()}
    time = 0.0
    for token in body[1].split():
        if token.startswith("$"):
            continue
        if token[0] == "#":
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise VcdError(f"bad time {token!r}") from None
            continue
        state, code = token[0], token[1:]
        if state not in "01xzXZ" or code not in codes:
            raise VcdError(f"bad value change {token!r}")
        times, states = changes[codes[code]]
        value = 1 if state == "1" else 0 if state == "0" else -1
        if times and times[-1] == time:
            states[-1] = value
        else:
            times.append(time)
            states.append(value)
    return {name: Signal(name, *values) for name, values in changes.items()}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"no VCD file {path}")
    return parse(path.read_text())


def bus(signals, names, instants):
    """Unsigned value of a bus, most significant name first, at each instant; -1 if any bit is x."""
    value = np.zeros(np.size(instants), dtype=int)
    unknown = np.zeros(np.size(instants), dtype=bool)
    for name in names:
        if name not in signals:
            raise VcdError(f"node {name} missing from the VCD")
        bit = signals[name].at(instants)
        unknown |= bit < 0
        value = value * 2 + np.clip(bit, 0, 1)
    return np.where(unknown, -1, value)
