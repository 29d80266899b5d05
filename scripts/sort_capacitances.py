#!/usr/bin/env python3
"""Sort the capacitor lines of an extracted netlist by their nodes and number them again.

Magic writes an extraction's coupling capacitances in an order that changes from one run to the
next. The same circuit in another order gives ngspice another matrix and other rounding, and one
brown-out run stopped with timestep too small in one order and ran in another, so every run is
made to simulate the same netlist."""

import sys
from pathlib import Path


def main(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    caps = [line.split() for line in lines if line.startswith("C")]
    if any(len(words) != 4 for words in caps):
        sys.exit(f"{path}: a capacitor line has other than two nodes and a value")
    caps.sort(key=lambda words: (words[1], words[2], words[3]))
    first = next(index for index, line in enumerate(lines) if line.startswith("C")) if caps else None
    rest = [line for line in lines if not line.startswith("C")]
    if first is not None:
        # no capacitor line comes before the first one, so it keeps its place among the rest
        rest[first:first] = [f"C{index} {a} {b} {value}" for index, (_, a, b, value) in enumerate(caps)]
    path.write_text("\n".join(rest) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
