#!/usr/bin/env python3
# ==============================================================================
# check_cosim_ports.py    port order of the Verilated d_cosim wrapper
# ==============================================================================
import re
import sys

EXPECTED = [
    ("in", "in_32", 0, 0),
    ("in", "in_31_24", 7, 0),
    ("in", "in_23_16", 7, 0),
    ("in", "in_15_8", 7, 0),
    ("in", "in_7_0", 7, 0),
    ("out", "out_46_40", 6, 0),
    ("out", "out_39_32", 7, 0),
    ("out", "out_31_24", 7, 0),
    ("out", "out_23_16", 7, 0),
    ("out", "out_15_8", 7, 0),
    ("out", "out_7_0", 7, 0),
]


def ports(header_text):
    found = []
    for kind, name, msb, lsb in re.findall(r"VL_(IN|OUT)\w*\(&(\w+),(\d+),(\d+)\)", header_text):
        found.append((kind.lower(), name, int(msb), int(lsb)))
    return found


def main(path):
    found = ports(open(path).read())
    for direction in ("in", "out"):
        got = [port for port in found if port[0] == direction]
        want = [port for port in EXPECTED if port[0] == direction]
        if got != want:
            print(f"{path}: {direction}put ports {got}, expected {want}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
