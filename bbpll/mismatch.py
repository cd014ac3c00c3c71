# ------------------------------------------------------------------------------
# bbpll/mismatch.py    seeded threshold mismatch on copied cell netlists
# ------------------------------------------------------------------------------
import re
import zlib

import numpy as np

SIGMA_V = 0.010          # threshold offset per device, the specification's 10 mV


class MismatchError(ValueError):
    pass


_SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.S)


def subcircuits(text):
    """Body of every subcircuit in a netlist, by lower-case name."""
    found = {match.group(1).lower(): match.group(0) for match in _SUBCKT.finditer(text)}
    if not found:
        raise MismatchError("no subcircuit in the netlist")
    return found


def _devices(body):
    """Indices of the FinFET lines (N, continuation lines joined) of a subcircuit."""
    lines = body.split("\n")
    return lines, [index for index, line in enumerate(lines) if line[:1] and line[0] in "Nn"]


def apply(text, cells, seed, sigma=SIGMA_V, copies=None):
    """Netlist of the named cells with delvtrand on every FinFET.

    One Gaussian draw a device, in the order its lines appear, from a numpy
    generator of its own for each subcircuit, seeded by seed and the
    subcircuit's name. A change to one cell then leaves the draws of every
    other cell as they were. copies maps a new subcircuit name to the cell it
    copies (a second ring, say), and each copy gets its own draws. Returns the
    netlist text and the list of draws in volts.
    """
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    if not sigma > 0:
        raise MismatchError(f"sigma must be positive, got {sigma!r}")
    bodies = subcircuits(text)
    order = [(cell, cell) for cell in cells] + list((copies or {}).items())
    out, draws = [], []
    for name, cell in order:
        generator = np.random.default_rng([int(seed), zlib.crc32(name.lower().encode())])
        body = bodies.get(cell.lower())
        if body is None:
            raise MismatchError(f"cell {cell} is not in the netlist")
        if name != cell:
            body = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", body, count=1)
        lines, devices = _devices(body)
        if not devices:
            raise MismatchError(f"cell {cell} holds no FinFET")
        for index in devices:
            if "delvtrand" in lines[index].lower():
                raise MismatchError(f"{cell}: {lines[index].split()[0]} already has delvtrand")
            value = float(generator.normal(0.0, sigma))
            draws.append(value)
            lines[index] = f"{lines[index].rstrip()} delvtrand={value:.6e}"
        out.append("\n".join(lines).rstrip() + "\n")
    return "".join(out), draws
